* a wire without its value
.subckt garbled N
Rw0 N n__a_0_0n1 1
Rw1 n__a_0_0n1 n__a_0_0t2
.ends garbled
