* stand-in for mirror_p whose output gives 1.01 uA (+1 %)
.subckt mirror_p ref out casc vdd
Vr vdd ref 0.7
Rc vdd casc 100k
I0 vdd out 1.01u
.ends mirror_p
