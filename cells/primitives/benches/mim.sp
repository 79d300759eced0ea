mim bench: capacitance ratio of the two groups of mim_array
* The plates sit at vdd/2, near the chopper's virtual grounds. The MiM model
* and the wiring are linear, so the level does not move the figure.
Vss vss 0 0
Va a 0 dc {vdd/2} ac 1m
Vb b 0 dc {vdd/2} ac 0
X1 a b vss vss mim_array

* a driven, then b
.control
set numdgt=12
ac lin 1 1meg 1meg
wrdata mim_a.dat i(va) i(vb)
alter @va[acmag] = 0
alter @vb[acmag] = 1m
ac lin 1 1meg 1meg
wrdata mim_b.dat i(va) i(vb)
echo "finished = 1"
.endc
.end
