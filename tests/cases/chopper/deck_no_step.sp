deck without a step
.param period=20u nrst=5 nsettle=40 ngroup=4 nstep=25
.param fripple=25k ripple=10m nsettle_ripple=1 nripple=1
.param vdd=1.2
