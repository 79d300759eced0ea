* stand-in for chopper_amp that settles with a 40 us time constant after
* rst falls: gain 100, nothing at the output while rst is high
.subckt chopper_amp inp inn outp outn clk clkb rst ibias vdd vss
Gcharge vss level cur='v(rst,vss) < 0.3 ? 100*v(inp,inn)/40u : 0'
Cl level vss 1
Gleak level vss cur='v(rst,vss) < 0.3 ? v(level,vss)/40u : 0'
Rl level vss 1g
Ep outp vss vol='0.6 + v(level,vss)/2'
En outn vss vol='0.6 - v(level,vss)/2'
Rbias ibias vss 1meg
.ends
