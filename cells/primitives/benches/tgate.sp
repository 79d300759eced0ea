tgate bench: largest on-resistance over the signal level
* supplies and gates
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 {vdd}
Vclkb clkb 0 0

* level of a from vss to vdd, b 1 mV above it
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
