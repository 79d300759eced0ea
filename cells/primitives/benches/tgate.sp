tgate bench: on-resistance over the signal level, 1 mV across the gate
* The level source sweeps a from vss to vdd in 100 steps; b sits 1 mV above
* a, and the gates are at vdd (nfet) and vss (pfet). The sweep is written to
* tgate.dat in the run folder, and the post script figures.tcl prints the
* largest on-resistance and its level.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 {vdd}
Vclkb clkb 0 0
Vx x 0 0
Ea a 0 x 0 {vdd}
Vab b a 1m
X1 a b clk clkb vdd vss tgate
.control
set numdgt=12
dc Vx 0 1 0.01
let drop = v(b) - v(a)
wrdata tgate.dat v(a) i(Vab) drop
echo "finished = 1"
.endc
.end
