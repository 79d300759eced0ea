* stand-in for pair_n: two transconductors of 12.5 uS, the first seeing its
* gate 1 mV low, so at equal currents g1 sits 1 mV above g2
.subckt pair_n d1 d2 g1 g2 s vss
V1 g1 g1i 1m
G1 d1 s g1i s 12.5u
G2 d2 s g2 s 12.5u
.ends pair_n
