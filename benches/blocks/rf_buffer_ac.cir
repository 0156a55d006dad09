rf_buffer follower gain and noise at 666 MHz into the mixer load
* VBUF comes from a copy of bias_dac's network: MBD over its 25 RBD units, fed the 40 uA
* of MH, and CBUF's two MIM units. CBUF must be here, because it shunts the 16 fF from
* RFOUT to VBUF inside the cell, which the sink would otherwise turn into output current.
* The noise is referred to OUT1 through the follower's gain, without the source
* resistor's own share.

xbuf VDD 0 OUT1 RFOUT VBUF rf_buffer
vdd VDD 0 {vdd}
vin SRC 0 dc 1.4 ac 1
rsource SRC OUT1 100
cmixer RFOUT 0 1p
rmixer RFOUT 0 1k

* five of bias_dac's 25 RBD units in series
.subckt rbd5 a b
xr1 a n1 0 sky130_fd_pr__res_high_po_5p73 l=2.6
xr2 n1 n2 0 sky130_fd_pr__res_high_po_5p73 l=2.6
xr3 n2 n3 0 sky130_fd_pr__res_high_po_5p73 l=2.6
xr4 n3 n4 0 sky130_fd_pr__res_high_po_5p73 l=2.6
xr5 n4 b 0 sky130_fd_pr__res_high_po_5p73 l=2.6
.ends

* buffer bias
ibias VDD VBUF 40u
xdiode VBUF VBUF SB 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
xrbd0 SB SB1 rbd5
xrbd1 SB1 SB2 rbd5
xrbd2 SB2 SB3 rbd5
xrbd3 SB3 SB4 rbd5
xrbd4 SB4 0 rbd5
xcbuf1 VBUF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbuf2 VBUF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.control
set sqrnoise
op
let follower = -i(vdd) - 40u
let load = v(RFOUT) / 1k
let sink_ma = 1000 * (follower - load)
echo sink_ma = $&sink_ma
ac lin 1 666e6 666e6
let gain = db(v(RFOUT) / v(OUT1))
let magnitude = mag(v(RFOUT) / v(OUT1))
echo gain_db = $&gain
echo follower gain $&magnitude V/V

* densities in V^2/Hz at RFOUT
noise v(RFOUT) vin lin 1 666e6 666e6 1
setplot noise1
let added = onoise_spectrum - onoise_rsource
let diode = "onoise.m.xdiode.msky130_fd_pr__nfet_01v8"
let diode_percent = 100 * diode / added
let noise_nv = 1e9 * sqrt(added) / ac1.magnitude
echo bias diode $&diode_percent % of the noise power
echo buffer_noise_nv = $&noise_nv
* every element's share, for the contributors that the post script lists
set filetype=ascii
write rf_buffer_noise.raw all
.endc
.end
