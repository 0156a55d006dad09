* two routes of 3 and 6 ohm between P and its terminal, 2 ohm
.subckt parallel P
Rw0 P p__a_0_0n1 1
Rw1 p__a_0_0n1 p__a_0_0t9 2
Rw2 P p__a_0_0n2 2
Rw3 p__a_0_0n2 p__a_0_0t9 4
.ends parallel
