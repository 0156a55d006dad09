* series chain from the port to one terminal, 5 ohm
.subckt chain N
Rw0 N n__a_10_0n1 1.5
Rw1 n__a_10_0n1 n__a_10_0n2 2.5
Rw2 n__a_10_0n2 n__a_10_0t3 1
Cw0 n__a_10_0n1 VSS 1e-15
.ends chain
