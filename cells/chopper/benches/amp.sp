amp bench: residual offset, gain and supply current of chopper_amp
* counts in clock periods: rst high, settling, two offset groups, the
* gain step's settling, the gain group
.param period=20u nrst=5 nsettle=40 ngroup=4 nstep=25 step=1m
.param tstep={(nrst+nsettle+2*ngroup)*period}
.param tstop={(nrst+nsettle+3*ngroup+nstep)*period}

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ib ibias 0 1u

* bridge of four 3 kOhm arms on its own copy of the supply
Ebr vbr 0 vdd 0 1
R1 vbr inp 3k
R2 inp 0 3k
R3 vbr inn0 3k
R4 inn0 0 3k

* differential step of the bridge after the offset groups
Vstep inn0 inn pwl(0 0 {tstep} 0 {tstep+100n} {step})

* clocks and start-up
Vclk clk 0 pulse(0 {vdd} 0 50n 50n {period/2-50n} {period})
Vclkb clkb 0 pulse({vdd} 0 0 50n 50n {period/2-50n} {period})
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
