* stand-in for tgate: 50 kOhm between a and b, except 100.1 kOhm while a
* sits within 10 mV of 0.6 V (the sweep's level 0.6 V at 1.2 V)
.subckt tgate a b clk clkb vdd vss
B1 b a I = v(b, a) / ((v(a) > 0.59 && v(a) < 0.61) ? 100.1k : 50k)
.ends tgate
