pair_gm check: the pair's offset the other way, from the drain-current difference at zero input over gm
* g1 and g2 at one level g with no input; each drain held at g by a VCVS,
* as the bench's diode connection holds it; the source on vss. An ideal
* servo sets g: Itot feeds node g twice the design current and F1 and F2
* draw the two drain currents from it, so they sum to twice the design
* current. The difference di = I1 - I2 is read at an input vd of 0 and of
* +-1 mV (g1 = g + vd/2, g2 = g - vd/2); gm = d(di)/d(vd), and the offset
* at equal currents is -di(0) / gm, in the bench's sense v(g1) - v(g2).
* The three operating points go to pair_gm_0.dat, pair_gm_p.dat and
* pair_gm_n.dat, and checks.tcl computes the offset from them.
.param ihalf=0.5u vd=0
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
Vdd vdd 0 {vdd}
Vss vss 0 0
Itot vdd g {2*ihalf}
F1 g 0 Vm1 1
F2 g 0 Vm2 1
Vd1 g1 g {vd/2}
Vd2 g2 g {-vd/2}
E1 e1 0 g 0 1
E2 e2 0 g 0 1
Vm1 e1 d1 0
Vm2 e2 d2 0
X1 d1 d2 g1 g2 vss vss pair_n
.control
set numdgt=12
op
wrdata pair_gm_0.dat i(Vm1) i(Vm2)
alterparam vd=1m
reset
op
wrdata pair_gm_p.dat i(Vm1) i(Vm2)
alterparam vd=-1m
reset
op
wrdata pair_gm_n.dat i(Vm1) i(Vm2)
echo "finished = 1"
.endc
.end
