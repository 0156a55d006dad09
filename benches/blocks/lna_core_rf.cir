lna_core gain, input match and noise at 666 MHz with the bias of code 19
* VB comes from a bench-side copy of four of MR's fingers under two of MRC's,
* fed 225 uA, a fortieth of the nominal 9 mA in M1. VCAS comes from a copy of
* MC over RX fed the DAC's fixed 20 uA, and VNREF from four units at 20 uA.
* OUT1 drives a bench-side copy of the follower, with its degenerated sink and
* the sink's bias (MBD over 25 units, CBUF), into the mixer load.
* S11 = 2 v(RFIN) / vs - 1 with a 50 ohm source of EMF vs. The noise figure removes the
* source resistor's own share and refers the rest to its noise at 290 K.

xcore VDD CORE_VSS RFIN OUT1 VB VCAS VNREF lna_core
vcore CORE_VSS 0 0
vdd VDD 0 {vdd}
vs SOURCE 0 dc 0 ac 1

* five of bias_dac's 25 RBD units in series
.subckt rbd5 a b
xr1 a n1 0 sky130_fd_pr__res_high_po_5p73 l=2.6
xr2 n1 n2 0 sky130_fd_pr__res_high_po_5p73 l=2.6
xr3 n2 n3 0 sky130_fd_pr__res_high_po_5p73 l=2.6
xr4 n3 n4 0 sky130_fd_pr__res_high_po_5p73 l=2.6
xr5 n4 b 0 sky130_fd_pr__res_high_po_5p73 l=2.6
.ends
rsource SOURCE RFIN 50

ivb VDD VB 225u
xmrc VB VCAS XR 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=2
xmr XR VB 0 0 sky130_fd_pr__nfet_01v8 L=0.18 W=16 nf=4
icas VDD VCAS 20u
xmc VCAS VCAS XT 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xrx XT 0 0 sky130_fd_pr__res_high_po_1p41 L=75
iref VDD VNREF 20u
xref0 VNREF VNREF 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xref1 VNREF VNREF 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xref2 VNREF VNREF 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xref3 VNREF VNREF 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1

xmf VDD OUT1 RFOUT RFOUT sky130_fd_pr__nfet_01v8 L=0.18 W=400 nf=80
xms RFOUT VBUF SS 0 sky130_fd_pr__nfet_01v8 L=0.5 W=500 nf=50
xrs0 SS 0 0 sky130_fd_pr__res_high_po_5p73 l=2.6
xrs1 SS 0 0 sky130_fd_pr__res_high_po_5p73 l=2.6
xrs2 SS 0 0 sky130_fd_pr__res_high_po_5p73 l=2.6
xrs3 SS 0 0 sky130_fd_pr__res_high_po_5p73 l=2.6
xrs4 SS 0 0 sky130_fd_pr__res_high_po_5p73 l=2.6
ibuf VDD VBUF 40u
xmbd VBUF VBUF SB 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
xrbd0 SB SB1 rbd5
xrbd1 SB1 SB2 rbd5
xrbd2 SB2 SB3 rbd5
xrbd3 SB3 SB4 rbd5
xrbd4 SB4 0 rbd5
xcbuf1 VBUF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbuf2 VBUF 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cmixer RFOUT 0 1p
rmixer RFOUT 0 1k

.control
set sqrnoise
op
echo OUT1 at $&v(OUT1) V
let core_current = 1000 * i(vcore)
echo core current $&core_current mA
ac lin 1 666e6 666e6
let s11 = db(2 * v(RFIN) / v(SOURCE) - 1)
let gain = db(v(OUT1) / v(SOURCE)) + 6.0206
echo s11_666_db = $&s11
echo core_gain_db = $&gain
noise v(RFOUT) vs lin 1 666e6 666e6 1
setplot noise1
let emf_gain_squared = onoise_spectrum / inoise_spectrum
let added = (onoise_spectrum - onoise_rsource) / (emf_gain_squared * 4 * boltz * 290 * 50)
let nf = 10 * log10(1 + added)
echo nf_666_db = $&nf
* every element's share, for the contributors that the post script lists
set filetype=ascii
write lna_core_noise.raw all
.endc
.end
