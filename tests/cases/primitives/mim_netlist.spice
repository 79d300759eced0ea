* a small extracted MiM array for checks::mim_sum: two A units, one B unit,
* one dummy with both plates on vss, and wiring capacitors
.subckt mim_case a b bot vss
X0 a bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 a bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 b bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 a vss 10f
C1 b vss 1.5f
C2 a b 0.5f
C3 bot vss 100f
C4 a a 7f
.ends mim_case
