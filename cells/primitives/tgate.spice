* tgate: nfet on clk and pfet on clkb between a and b
* nfet 8 fingers of 4 um, pfet 16 fingers of 4 um
.subckt tgate a b clk clkb vdd vss
XMN a clk b vss sky130_fd_pr__nfet_01v8_lvt W=32 L=0.15 nf=8
XMP a clkb b vdd sky130_fd_pr__pfet_01v8_lvt W=64 L=0.35 nf=16
.ends
