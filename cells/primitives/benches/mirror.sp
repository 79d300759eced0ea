mirror bench: current error of mirror_p with its output at vdd/2
.param iref=1u
* tight tolerances, because the default reltol allows 0.1 % of the output current
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
Vdd vdd 0 {vdd}

* reference and cascode bias drawn out, output held at vdd/2
Vout out 0 {vdd/2}
Iref ref 0 {iref}
Icasc casc 0 {iref}
X1 ref out casc vdd mirror_p

* without it one run settled with the reference branch off
.nodeset v(ref)={vdd-0.8}

.control
set numdgt=12
op
let iout = i(vout)
let iref = @Iref[dc]
wrdata mirror.dat iout iref v(ref)
echo "finished = 1"
.endc
.end
