* stand-in for mim_array with its groups swapped: 20.1 fF on a, 2 pF on b
.subckt mim_array a b bot vss
C1 a bot 20.1f
C2 b bot 2p
.ends mim_array
