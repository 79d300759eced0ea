tgate_charge: capacitance of the gate's clock ports with the gate on
Vdd vdd 0 {vdd}
Vss vss 0 0
Va a 0 {vdd/2}
Vb b 0 {vdd/2}
Vclk clk 0 dc {vdd} ac 1m
Vclkb clkb 0 dc 0 ac 0
X1 a b clk clkb vdd vss tgate

* clk driven, then clkb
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
