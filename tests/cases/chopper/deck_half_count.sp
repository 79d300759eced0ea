deck whose group is not a whole count of periods
.param period=20u nrst=5 nsettle=40 ngroup=2.5 nstep=25 step=1m
.param fripple=25k ripple=10m nsettle_ripple=1 nripple=1
.param vdd=1.2
