* stand-in for chopper_amp with its input sense reversed: gain -100
.subckt chopper_amp inp inn outp outn clk clkb rst ibias vdd vss
Ep outp vss vol='0.6 - 50*(v(inp,inn) + 5u)'
En outn vss vol='0.6 + 50*(v(inp,inn) + 5u)'
Iload vdd vss 3u
Rbias ibias vss 1meg
.ends
