* stand-in for mim_array: 1.998 pF on a, 18.1 fF on b and 2 fF between
* them, so a reads 2000 fF and b 20.1 fF (ratio 99.5025, -0.4975 %)
.subckt mim_array a b bot vss
C1 a bot 1.998p
C2 b bot 18.1f
C3 a b 2f
.ends mim_array
