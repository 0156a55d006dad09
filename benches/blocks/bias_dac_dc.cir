bias_dac current into the VB diode at code 19
* IREF is 20 uA into the pin and CAL_EN is low. A bench-side copy of four of
* MR's 16 fingers under two of MRC's, driven from VB and VCAS, carries a
* quarter of the VB diode's current. IREP feeds a copy of the replica's bias
* diode.

xdac VDD 0 IREF C0 C1 C2 C3 C4 C5 EN VB VCAS VNREF VBUF IREP bias_dac
vdd VDD 0 {vdd}
iref VDD IREF 20u
vc0 C0 0 {vdd}
vc1 C1 0 {vdd}
vc2 C2 0 0
vc3 C3 0 0
vc4 C4 0 {vdd}
vc5 C5 0 0
ven EN 0 0

vmeter VDD DC 0
xcascode DC VCAS XC 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=2
xcopy XC VB 0 0 sky130_fd_pr__nfet_01v8 L=0.18 W=16 nf=4
xrepc IREP VCAS XRR 0 sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=8
xrep XRR IREP 0 0 sky130_fd_pr__nfet_01v8 L=0.18 W=64 nf=16

.control
op
let vb_diode = 1e6 * i(vmeter)
echo vb_diode_ua = $&vb_diode
echo vb = $&v(VB)
echo vcas = $&v(VCAS)
.endc
.end
