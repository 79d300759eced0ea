mirror_gout check: mirror_p with its output swept from vdd/2 to the parameter level
.param iref=1u
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
Vdd vdd 0 {vdd}
Iref ref 0 {iref}
Icasc casc 0 {iref}

* out from vdd/2 to the level in 100 steps
Vx x 0 0
By y 0 V = {vdd/2} + v(x)*({level} - {vdd/2})
Vam out y 0
X1 ref out casc vdd mirror_p
.nodeset v(ref)={vdd-0.8}

.control
set numdgt=12
dc Vx 0 1 0.01
let iref = v(x) * 0 + @Iref[dc]
wrdata mirror_gout.dat v(out) i(Vam) v(ref) iref
echo "finished = 1"
.endc
.end
