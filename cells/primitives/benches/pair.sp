pair bench: input offset of pair_n at equal drain currents
.param ihalf=0.5u
* tight tolerances, because the default reltol allows 0.4 mV at the gates
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
Vdd vdd 0 {vdd}
Vss vss 0 0

* both halves diode-connected on vss, the first stage's current each
I1 vdd g1 {ihalf}
I2 vdd g2 {ihalf}
X1 g1 g2 g1 g2 vss vss pair_n

.control
set numdgt=12
op
let ihalf = @I1[dc]
wrdata pair.dat v(g1) v(g2) ihalf
echo "finished = 1"
.endc
.end
