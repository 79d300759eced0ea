pair bench: input offset of pair_n at equal drain currents
* Both halves diode-connected (drain on gate) on one source node, vss; each
* drain is fed the design current of the chopper's first stage, 0.5 uA a
* half. The gate voltages go to pair.dat in the run folder, and the post
* script figures.tcl prints offset_mv = |v(g1) - v(g2)| in mV.
.param ihalf=0.5u
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
Vdd vdd 0 {vdd}
Vss vss 0 0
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
