* rect8: eight-stage charge pump, sizes as in sizing.tcl
* Each diode's n-well is tied to its gate and drain, the downstream node.
* MiM capacitors list the top plate (metal4) first.
.subckt rect8 rf vin vout vss

* stage 1
XMA1 p1 p1 vin p1 sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=8
XMB1 s1 s1 p1 s1 sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=8
XCP1 rf p1 sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCS1 s1 vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* stage 2
XMA2 p2 p2 s1 p2 sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=8
XMB2 s2 s2 p2 s2 sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=8
XCP2 rf p2 sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCS2 s2 vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* stage 3
XMA3 p3 p3 s2 p3 sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=8
XMB3 s3 s3 p3 s3 sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=8
XCP3 rf p3 sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCS3 s3 vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* stage 4
XMA4 p4 p4 s3 p4 sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=8
XMB4 s4 s4 p4 s4 sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=8
XCP4 rf p4 sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCS4 s4 vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* stage 5
XMA5 p5 p5 s4 p5 sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=8
XMB5 s5 s5 p5 s5 sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=8
XCP5 rf p5 sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCS5 s5 vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* stage 6
XMA6 p6 p6 s5 p6 sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=8
XMB6 s6 s6 p6 s6 sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=8
XCP6 rf p6 sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCS6 s6 vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* stage 7
XMA7 p7 p7 s6 p7 sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=8
XMB7 s7 s7 p7 s7 sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=8
XCP7 rf p7 sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCS7 s7 vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* stage 8, output
XMA8 p8 p8 s7 p8 sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=8
XMB8 vout vout p8 vout sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 nf=8
XCP8 rf p8 sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XCS8 vout vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16

.ends rect8
