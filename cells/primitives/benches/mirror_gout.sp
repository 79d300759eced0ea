mirror_gout check: mirror_p's error from its output conductance
* The mirror bench's sources, with out swept from vdd/2 to the level
* given as the parameter level (the reference's drain voltage v(ref) from
* the bench's run at this corner) in 100 steps. The sweep goes to
* mirror_gout.dat, and checks.tcl takes gout as the least-squares slope of
* -Iout against v(out) and predicts the error as 100 gout (v(ref) - vdd/2)
* / Iref, with v(ref) read at out = vdd/2.
.param iref=1u
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
Vdd vdd 0 {vdd}
Vx x 0 0
By y 0 V = {vdd/2} + v(x)*({level} - {vdd/2})
Vam out y 0
Iref ref 0 {iref}
Icasc casc 0 {iref}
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
