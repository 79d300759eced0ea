* mirror_n: nfet_01v8_lvt cascode mirror, 1 uA per branch, sizes as in sizes.tcl
* The row-end dummies have every terminal on vss, so LVS drops them and they are not listed.
.subckt mirror_n ref out casc vss
XM1 x1 ref vss vss sky130_fd_pr__nfet_01v8_lvt W=28 L=8 nf=4
XM2 x2 ref vss vss sky130_fd_pr__nfet_01v8_lvt W=28 L=8 nf=4
XM3 ref casc x1 vss sky130_fd_pr__nfet_01v8_lvt W=12 L=1 nf=4
XM4 out casc x2 vss sky130_fd_pr__nfet_01v8_lvt W=12 L=1 nf=4
XM5 casc casc vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=4 nf=1
.ends mirror_n
