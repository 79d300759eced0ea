deck of the synthetic waveforms
.param period=20u nrst=2 nsettle=3 ngroup=2 nstep=2 step=1m
.param tstep={(nrst+nsettle+2*ngroup)*period}
.param fripple=25k ripple=10m nsettle_ripple=1 nripple=1
.param vdd=1.2
