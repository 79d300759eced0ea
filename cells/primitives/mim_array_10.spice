* mim_array_10: 10 A units around 1 B unit, in one ring of dummy units
* Top plates come first. Each dummy has both plates on vss, so LVS drops it
* as shorted; the dummies are listed all the same.
.subckt mim_array_10 a b bot vss
XC1 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC2 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC4 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC5 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC6 b bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC7 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC8 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC9 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC10 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC11 a bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD1 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD2 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD3 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD4 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD5 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD6 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD7 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD8 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD9 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD10 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD11 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD12 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD13 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD14 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD15 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD16 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD17 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD18 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD19 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD20 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD21 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD22 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD23 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XD24 vss vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
