gm_replica decision at the two ends of the trim range
* CAL_EN is high. IREP is fed the current of code 0 and then of code 63
* (450 and 2025 uA). VCAS comes from a bench-side copy of MC over RX fed the
* DAC's fixed 20 uA, and VNREF from four bench-side units at 20 uA. The
* figure is the smaller of the two decision voltages, each taken with the sign
* that the code should give.

xrep VDD 0 IREP VCAS EN VNREF VRP VRN gm_replica
vdd VDD 0 {vdd}
ven EN 0 {vdd}
irep VDD IREP 450u
icas VDD VCAS 20u
xmc VCAS VCAS XT 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
xrx XT 0 0 sky130_fd_pr__res_high_po_1p41 L=75
iref VDD VNREF 20u
xref0 VNREF VNREF 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xref1 VNREF VNREF 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xref2 VNREF VNREF 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1
xref3 VNREF VNREF 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1

.control
op
let low = 1000 * (v(VRP) - v(VRN))
alter irep dc=2025u
op
let high = 1000 * (v(VRP) - v(VRN))
let low = op1.low
echo decision_code0_mv = $&low
echo decision_code63_mv = $&high
let margin = min(0 - low, high)
echo sign_margin_mv = $&margin
.endc
.end
