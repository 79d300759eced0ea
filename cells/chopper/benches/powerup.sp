powerup bench: chopper_amp from an empty start, vdd ramped from 0 V
* counts in clock periods: rst high, then the run after rst falls
.param period=20u nrst=5 nrun=100 tramp=10u vin=1m
.param tstop={(nrst+nrun)*period}

* supply ramp and a bias current that follows it
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vss vss 0 0
Bib ibias 0 i=1u*min(1, max(0, v(vdd)/{vdd}))

* bridge of four 3 kOhm arms on the ramped supply, unbalanced by vin so
* that the output has a level to settle to
R1 vdd inp 3k
R2 inp 0 3k
R3 vdd inn0 3k
R4 inn0 0 3k
Vin inn0 inn {vin}

* clocks and rst at the level of the ramped supply
Vphase phase 0 pulse(0 1 0 50n 50n {period/2-50n} {period})
Vstart start 0 pwl(0 1 {nrst*period} 1 {nrst*period+100n} 0)
Bclk clk 0 v=v(vdd)*v(phase)
Bclkb clkb 0 v=v(vdd)*(1-v(phase))
Brst rst 0 v=v(vdd)*v(start)

X1 inp inn outp outn clk clkb rst ibias vdd vss chopper_amp

* every capacitor starts empty
.tran {period/200} {tstop} uic
.control
set numdgt=12
run
let vdiff = v(outp) - v(outn)
let idd = -i(Vdd)
wrdata powerup.dat vdiff idd
.endc
.end
