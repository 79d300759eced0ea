mim bench: capacitance ratio of mim_array's two groups
* 1 mV AC at 1 MHz on a's top plates with b at AC ground, then on b's
* with a at AC ground; bottom plates and the ring on vss. Both top plates
* sit at vdd/2 DC, near the level of the chopper's virtual grounds; the
* kit's MiM model and the extracted wiring are linear, so the level does
* not move the figure. The source currents go to mim_a.dat and mim_b.dat
* in the run folder, and the post script figures.tcl prints the
* capacitances and ratio_error_pct, the magnitude of (C_A / C_B) / (their
* unit-count ratio) - 1 in %.
Vss vss 0 0
Va a 0 dc {vdd/2} ac 1m
Vb b 0 dc {vdd/2} ac 0
X1 a b vss vss mim_array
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
