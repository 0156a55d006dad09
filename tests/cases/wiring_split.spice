* net N in two pieces
.subckt split N
Rw0 N n__a_0_0n1 1
Rw1 n__a_5_0n2 n__a_5_0t3 1
.ends split
