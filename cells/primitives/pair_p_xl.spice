* pair_p_xl: common-centroid pair of pfet_01v8_lvt units, W=16 L=16 each, in the order D A B B A D
* The dummies have every terminal on vdd. They are listed, and signoff's LVS drops them on both sides.
.subckt pair_p_xl d1 d2 g1 g2 s vdd
XD1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=16 nf=1
XA1 d1 g1 s vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=16 nf=1
XB1 d2 g2 s vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=16 nf=1
XB2 d2 g2 s vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=16 nf=1
XA2 d1 g1 s vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=16 nf=1
XD2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=16 nf=1
.ends
