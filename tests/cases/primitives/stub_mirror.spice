* stand-in for mirror_p: ref held 0.7 V below vdd, and an output current
* of 1 uA + 10 nS (v(ref) - v(out)) from vdd into out; at 1.2 V out sits at
* 0.6 V, 0.1 V above ref, so Iout is 0.999 uA (-0.1 %)
.subckt mirror_p ref out casc vdd
Vr vdd ref 0.7
Rc vdd casc 100k
I0 vdd out 1u
G1 vdd out ref out 10n
.ends mirror_p
