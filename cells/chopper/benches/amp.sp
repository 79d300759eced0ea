amp bench: residual offset, supply rejection, gain and supply current of chopper_amp
* counts in clock periods: rst high, settling, two offset groups; then in
* ripple periods: the ripple's settling and its measurement; then in clock
* periods again: the gain step's settling and the gain group
.param period=20u nrst=5 nsettle=25 ngroup=4 nstep=20 step=1m
.param fripple=1k ripple=10m nsettle_ripple=1 nripple=1
* known-input checks only: no supply ripple, a differential tone, a DC input
.param rippleon=1 vsig=0 vdc=0
.param tripple={(nrst+nsettle+2*ngroup)*period}
.param tstep={tripple+(nsettle_ripple+nripple)/fripple}
.param tstop={tstep+(nstep+ngroup)*period}

* supplies and bias; the ripple stops after its whole periods, at a zero
Vdd vdd0 0 {vdd}
Brip vdd vdd0 v=(time >= {tripple} && time < {tstep}) ? {rippleon*ripple}*sin(2*pi*{fripple}*(time-{tripple})) : 0
Vss vss 0 0
Ib ibias 0 1u

* bridge of four 3 kOhm arms on its own copy of the supply
Ebr vbr 0 vdd 0 1
R1 vbr inp 3k
R2 inp 0 3k
R3 vbr inn0 3k
R4 inn0 0 3k

* differential step of the bridge after the ripple, and the tone
Vstep inn0 inn1 pwl(0 {vdc} {tstep} {vdc} {tstep+100n} {vdc+step})
Bsig inn1 inn v=(time >= {tripple} && time < {tstep}) ? {vsig}*sin(2*pi*{fripple}*(time-{tripple})) : 0

* clocks at the level of the rippled supply, as the tag logic drives them,
* and start-up
Vphase phase 0 pulse(0 1 0 50n 50n {period/2-50n} {period})
Bclk clk 0 v=v(vdd)*v(phase)
Bclkb clkb 0 v=v(vdd)*(1-v(phase))
Vrst rst 0 pwl(0 {vdd} {nrst*period} {vdd} {nrst*period+100n} 0)

X1 inp inn outp outn clk clkb rst ibias vdd vss chopper_amp

.tran {period/200} {tstop}
.control
set numdgt=12
run
let vdiff = v(outp) - v(outn)
let idd = -i(Vdd)
wrdata amp.dat vdiff idd
.endc
.end
