* tgate_long: nfet on clk and pfet on clkb between a and b, 1 um channels
* nfet one finger of 4 um, pfet 2 fingers of 4 um
.subckt tgate_long a b clk clkb vdd vss
XMN a clk b vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1
XMP a clkb b vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2
.ends
