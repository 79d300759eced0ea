tgate_ac check: impedance of the gate from 1 mV AC at 1 kHz at the parameter level
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 {vdd}
Vclkb clkb 0 0

* a at the level, b following it with no DC drop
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
