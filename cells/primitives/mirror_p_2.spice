* mirror_p_2: mirror_p with two output units per reference unit (2 uA out for 1 uA in)
* The row-end dummies have every terminal on vdd, so LVS drops them and they are not listed.
.subckt mirror_p_2 ref out casc vdd
XM1 x1 ref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=8 nf=2
XM2 x2 ref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=8 nf=4
XM3 ref casc x1 vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=2
XM4 out casc x2 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=4
XM5 casc casc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1
.ends mirror_p_2
