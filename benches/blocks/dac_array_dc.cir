dac_array unit sources: differential nonlinearity of the binary span
* VNREF comes from four bench-side units as a diode at 5 uA each, as in bias_dac.
* Every output is held at 1.0 V. A code step that sets bit k clears the bits
* below it, so the step is I(k) minus their sum, and the LSB is the full span over 63.

xdac 0 VNREF OFF B0 B1 B2 B3 B4 B5 HALF dac_array
vdd VDD 0 {vdd}
iref VDD VNREF 20u
xref0 VNREF VNREF 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xref1 VNREF VNREF 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xref2 VNREF VNREF 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
xref3 VNREF VNREF 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
voff OFF 0 1.0
vb0 B0 0 1.0
vb1 B1 0 1.0
vb2 B2 0 1.0
vb3 B3 0 1.0
vb4 B4 0 1.0
vb5 B5 0 1.0
vhalf HALF 0 1.0

.control
op
let i0 = i(vb0)
let i1 = i(vb1)
let i2 = i(vb2)
let i3 = i(vb3)
let i4 = i(vb4)
let i5 = i(vb5)
let lsb = (i0 + i1 + i2 + i3 + i4 + i5) / 63
let d0 = abs(i0 / lsb - 1)
let d1 = abs((i1 - i0) / lsb - 1)
let d2 = abs((i2 - i1 - i0) / lsb - 1)
let d3 = abs((i3 - i2 - i1 - i0) / lsb - 1)
let d4 = abs((i4 - i3 - i2 - i1 - i0) / lsb - 1)
let d5 = abs((i5 - i4 - i3 - i2 - i1 - i0) / lsb - 1)
let dnl = max(max(max(d0, d1), max(d2, d3)), max(d4, d5))
let offset = i(voff) / lsb
echo dnl_max_lsb = $&dnl
echo offset_lsb = $&offset
.endc
.end
