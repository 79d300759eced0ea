* stand-in for chopper_amp: gain 100, +5 uV at the input, a clock-rate
* square on the output whose mean over whole periods is zero, 2 mV of
* differential output a volt of supply, 3 uA drawn
.subckt chopper_amp inp inn outp outn clk clkb rst ibias vdd vss
Ep outp vss vol='0.6 + 50*(v(inp,inn) + 5u) + 0.01*(v(clk,vss) - v(clkb,vss)) + 1m*(v(vdd,vss) - 1.2)'
En outn vss vol='0.6 - 50*(v(inp,inn) + 5u) - 0.01*(v(clk,vss) - v(clkb,vss)) - 1m*(v(vdd,vss) - 1.2)'
Iload vdd vss 3u
Rbias ibias vss 1meg
.ends
