tgate_ac check: the gate's impedance from 1 mV AC at 1 kHz at one level
* a sits at the level given as the parameter level (V, the bench's worst
* level at this corner), b follows it with no DC drop and a 1 mV AC source
* across the gate; gates at vdd and vss. The source's current goes to
* tgate_ac.dat, and checks.tcl prints z_kohm = 1 mV / |i|.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 {vdd}
Vclkb clkb 0 0
Va a 0 {level}
Vab b a dc 0 ac 1m
X1 a b clk clkb vdd vss tgate
.control
set numdgt=12
ac lin 1 1k 1k
wrdata tgate_ac.dat i(Vab)
echo "finished = 1"
.endc
.end
