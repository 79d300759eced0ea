* mim_array_small: 2 A and 2 B units in a cross, in one ring of dummy units
* Top plates come first. Each dummy has both plates on vss, so LVS drops it
* as shorted; the dummies are listed all the same.
.subckt mim_array_small a b bot vss
XC1 a bot sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC2 b bot sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC3 b bot sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XC4 a bot sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD1 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD2 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD3 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD4 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD5 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD6 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD7 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD8 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD9 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD10 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD11 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD12 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
.ends
