* stand-in for pair_n: as stub_pair_positive.spice with the 1 mV on the
* second half, so g1 sits 1 mV below g2
.subckt pair_n d1 d2 g1 g2 s vss
V2 g2 g2i 1m
G1 d1 s g1 s 12.5u
G2 d2 s g2i s 12.5u
.ends pair_n
