resistive divider noise contributions at one frequency
* rs and r1 divide by 4, r2 carries no current, so the output noise densities are
* 4kT times 28.125 (rs), 9.375 (r1) and 100 (r2) ohms
vs src 0 dc 0 ac 1
rs src in 50
r1 in 0 150
r2 in out 100

.control
set num_threads=1
set sqrnoise
noise v(out) vs lin 1 666meg 666meg 1
setplot noise1
print all
.endc

.end
