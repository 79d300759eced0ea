* tgate_min: nfet on clk and pfet on clkb between a and b
* nfet one finger of 1 um, pfet one finger of 2 um
.subckt tgate_min a b clk clkb vdd vss
XMN a clk b vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1
XMP a clkb b vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1
.ends
