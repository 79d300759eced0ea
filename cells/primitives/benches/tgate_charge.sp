tgate_charge: capacitance of the gate's clock ports, for its charge per switching edge
* The gate is on (clk at vdd, clkb at vss) with a and b at vdd/2. 1 mV AC
* at 1 MHz on clk with every other node at AC ground, then on clkb. The
* source currents go to tgate_charge_clk.dat and tgate_charge_clkb.dat, and
* checks.tcl prints each port's capacitance and the charge C vdd that its
* driver moves on one edge. The device gate capacitance comes from the
* kit's models at this bias and the wiring from the extraction.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 dc {vdd} ac 1m
Vclkb clkb 0 dc 0 ac 0
Va a 0 {vdd/2}
Vb b 0 {vdd/2}
X1 a b clk clkb vdd vss tgate
.control
set numdgt=12
ac lin 1 1meg 1meg
wrdata tgate_charge_clk.dat i(Vclk)
alter @Vclk[acmag] = 0
alter @Vclkb[acmag] = 1m
ac lin 1 1meg 1meg
wrdata tgate_charge_clkb.dat i(Vclkb)
echo "finished = 1"
.endc
.end
