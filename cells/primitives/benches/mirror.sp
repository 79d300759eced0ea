mirror bench: current error of mirror_p with its output at vdd/2
* The design reference current, 1 uA, is drawn from ref and the same from
* casc (the bias device), and out is held at vdd/2 by a source whose
* current is the output current. The .nodeset starts ref below the rail,
* because a run without it found an operating point with the reference
* branch off. The currents go to mirror.dat in the run folder, and the
* post script figures.tcl prints error_pct = |Iout - Iref| / Iref in %.
.param iref=1u
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
Vdd vdd 0 {vdd}
Vout out 0 {vdd/2}
Iref ref 0 {iref}
Icasc casc 0 {iref}
X1 ref out casc vdd mirror_p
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
