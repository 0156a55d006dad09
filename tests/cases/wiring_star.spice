* two branches of 1 and 2 ohm from the port
.subckt star P
Rw0 P p__a_0_0t1 1
Rw1 P p__a_0_0t2 2
.ends star
