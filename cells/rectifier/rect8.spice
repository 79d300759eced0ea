* rect8: eight-stage charge pump, sizes as in sizing.tcl
* Each diode's n-well is tied to its gate and drain, the downstream node.
* MiM capacitors list the top plate first. The pump capacitors have their
* bottom plate on rf (pump_plate bottom), so they read XCPk pk rf. Each
* storage node has a cap_mim_m3_1 to vss under a cap_mim_m3_2 whose top
* plate (metal5) is on vss (store_stack 1), so they read XCSk sk vss and
* XCTk vss sk.
.subckt rect8 rf vin vout vss

* stage 1
XMA1 p1 p1 vin p1 sky130_fd_pr__pfet_01v8_lvt W=36 L=0.35 nf=12
XMB1 s1 s1 p1 s1 sky130_fd_pr__pfet_01v8_lvt W=36 L=0.35 nf=12
XCP1 p1 rf sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCS1 s1 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT1 vss s1 sky130_fd_pr__cap_mim_m3_2 W=30 L=30

* stage 2
XMA2 p2 p2 s1 p2 sky130_fd_pr__pfet_01v8_lvt W=36 L=0.35 nf=12
XMB2 s2 s2 p2 s2 sky130_fd_pr__pfet_01v8_lvt W=36 L=0.35 nf=12
XCP2 p2 rf sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCS2 s2 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT2 vss s2 sky130_fd_pr__cap_mim_m3_2 W=30 L=30

* stage 3
XMA3 p3 p3 s2 p3 sky130_fd_pr__pfet_01v8_lvt W=36 L=0.35 nf=12
XMB3 s3 s3 p3 s3 sky130_fd_pr__pfet_01v8_lvt W=36 L=0.35 nf=12
XCP3 p3 rf sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCS3 s3 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT3 vss s3 sky130_fd_pr__cap_mim_m3_2 W=30 L=30

* stage 4
XMA4 p4 p4 s3 p4 sky130_fd_pr__pfet_01v8_lvt W=36 L=0.35 nf=12
XMB4 s4 s4 p4 s4 sky130_fd_pr__pfet_01v8_lvt W=36 L=0.35 nf=12
XCP4 p4 rf sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCS4 s4 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT4 vss s4 sky130_fd_pr__cap_mim_m3_2 W=30 L=30

* stage 5
XMA5 p5 p5 s4 p5 sky130_fd_pr__pfet_01v8_lvt W=36 L=0.35 nf=12
XMB5 s5 s5 p5 s5 sky130_fd_pr__pfet_01v8_lvt W=36 L=0.35 nf=12
XCP5 p5 rf sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCS5 s5 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT5 vss s5 sky130_fd_pr__cap_mim_m3_2 W=30 L=30

* stage 6
XMA6 p6 p6 s5 p6 sky130_fd_pr__pfet_01v8_lvt W=36 L=0.35 nf=12
XMB6 s6 s6 p6 s6 sky130_fd_pr__pfet_01v8_lvt W=36 L=0.35 nf=12
XCP6 p6 rf sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCS6 s6 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT6 vss s6 sky130_fd_pr__cap_mim_m3_2 W=30 L=30

* stage 7
XMA7 p7 p7 s6 p7 sky130_fd_pr__pfet_01v8_lvt W=36 L=0.35 nf=12
XMB7 s7 s7 p7 s7 sky130_fd_pr__pfet_01v8_lvt W=36 L=0.35 nf=12
XCP7 p7 rf sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCS7 s7 vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT7 vss s7 sky130_fd_pr__cap_mim_m3_2 W=30 L=30

* stage 8
XMA8 p8 p8 s7 p8 sky130_fd_pr__pfet_01v8_lvt W=36 L=0.35 nf=12
XMB8 vout vout p8 vout sky130_fd_pr__pfet_01v8_lvt W=36 L=0.35 nf=12
XCP8 p8 rf sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCS8 vout vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCT8 vss vout sky130_fd_pr__cap_mim_m3_2 W=30 L=30

.ends rect8
