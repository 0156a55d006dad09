lna_core gain, input match and noise at 666 MHz with the bias of code 19
* VB comes from a bench-side copy of four of MR's fingers under two of MRC's,
* fed 225 uA, a fortieth of the nominal 9 mA in M1. VCAS comes from a copy of
* MC over RX fed the DAC's fixed 20 uA, and VNREF from four units at 20 uA.
* OUT1 drives a bench-side copy of the follower, with its sink, into the
* mixer load.
* S11 = 2 v(RFIN) / vs - 1 with a 50 ohm source of EMF vs. The noise figure removes the
* source resistor's own share and refers the rest to its noise at 290 K.

xcore VDD CORE_VSS RFIN OUT1 VB VCAS VNREF lna_core
vcore CORE_VSS 0 0
vdd VDD 0 {vdd}
vs SOURCE 0 dc 0 ac 1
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

xmf VDD OUT1 RFOUT RFOUT sky130_fd_pr__nfet_01v8 L=0.25 W=200 nf=20
xms RFOUT VBUF 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=300 nf=30
ibuf VDD VBUF 40u
xmbd VBUF VBUF 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2.4 nf=1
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
