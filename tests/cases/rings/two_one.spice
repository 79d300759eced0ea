* one nfet against the two of the test cell two
.subckt two
X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 a b 1e-15
.ends
