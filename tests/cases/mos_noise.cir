bsim4 stage noise contributions at one frequency
* its ngspice output is kept as mos_noise.log
.subckt amp in out vdd
m1 out in 0 0 nch w=10u l=1u
rd vdd out 2k
.ends
.model nch nmos level=54 version=4.8
.model dsmall d rs=10 is=1e-15

vdd vdd 0 1.8
vs src 0 dc 0.9 ac 1
rs src in 50
x1 in out vdd amp
d1 out 0 dsmall

.control
set num_threads=1
set sqrnoise
noise v(out) vs lin 1 1meg 1meg 1
setplot noise1
print all
.endc

.end
