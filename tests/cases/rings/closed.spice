* one nfet, as Magic extracts the test cell closed
.subckt closed
X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
