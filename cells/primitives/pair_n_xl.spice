* pair_n_xl: common-centroid pair of nfet_01v8_lvt units, W=16 L=16 each, in the order D A B B A D
* The dummies have every terminal on vss. They are listed, and signoff's LVS drops them on both sides.
.subckt pair_n_xl d1 d2 g1 g2 s vss
XD1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=16 nf=1
XA1 d1 g1 s vss sky130_fd_pr__nfet_01v8_lvt W=16 L=16 nf=1
XB1 d2 g2 s vss sky130_fd_pr__nfet_01v8_lvt W=16 L=16 nf=1
XB2 d2 g2 s vss sky130_fd_pr__nfet_01v8_lvt W=16 L=16 nf=1
XA2 d1 g1 s vss sky130_fd_pr__nfet_01v8_lvt W=16 L=16 nf=1
XD2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=16 nf=1
.ends
