pair_gm check: offset of pair_n from the drain-current difference at zero input over gm
.param ihalf=0.5u vd=0
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
Vdd vdd 0 {vdd}
Vss vss 0 0

* servo: the drain currents drawn from node g sum to twice the design current
Itot vdd g {2*ihalf}
F1 g 0 Vm1 1
F2 g 0 Vm2 1

* input vd split about g, drains held at g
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
