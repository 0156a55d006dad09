siblna headroom over the 64 trim codes
* Vdsat comes from bench-side copies of M1, M2, the bleed pair and the buffer sink driven
* to the same terminal voltages, so the figures need no device names inside the cells.
* The sink's copy stands on its own copy of the five degeneration units.

.param code=0

xdac VDD 0 IREF B0 B1 B2 B3 B4 B5 0 VB VCAS VNREF VBUF IREP bias_dac
xcore VDD 0 RFIN OUT1 VB VCAS VNREF lna_core
xbuf VDD 0 OUT1 RFOUT VBUF rf_buffer
vdd VDD 0 {vdd}
iref VDD IREF 20u
rsource RFIN 0 50
cmixer RFOUT 0 1p
rmixer RFOUT 0 1k
vb0 B0 0 {vdd*(floor(code/1)%2)}
vb1 B1 0 {vdd*(floor(code/2)%2)}
vb2 B2 0 {vdd*(floor(code/4)%2)}
vb3 B3 0 {vdd*(floor(code/8)%2)}
vb4 B4 0 {vdd*(floor(code/16)%2)}
vb5 B5 0 {vdd*(floor(code/32)%2)}

* terminal copies
e1d c1d 0 xcore.X 0 1
e1g c1g 0 xcore.G 0 1
xc1 c1d c1g 0 0 sky130_fd_pr__nfet_01v8 L=0.18 W=640 nf=160
e2d c2d 0 OUT1 0 1
e2g c2g 0 VCAS 0 1
e2s c2s 0 xcore.X 0 1
xc2 c2d c2g c2s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=240 nf=32
e3s c3s 0 xcore.S1 0 1
e3g c3g 0 xcore.VBPF 0 1
e3d c3d 0 xcore.P1 0 1
xc3 c3d c3g c3s VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1200 nf=150
e4g c4g 0 xcore.VCASP 0 1
e4s c4s 0 xcore.P1 0 1
e4d c4d 0 xcore.X 0 1
xc4 c4d c4g c4s c4s sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1600 nf=200
e5d c5d 0 RFOUT 0 1
e5g c5g 0 VBUF 0 1
xc5 c5d c5g c5s 0 sky130_fd_pr__nfet_01v8 L=0.5 W=500 nf=50
xr5a c5s 0 0 sky130_fd_pr__res_high_po_5p73 l=2.6
xr5b c5s 0 0 sky130_fd_pr__res_high_po_5p73 l=2.6
xr5c c5s 0 0 sky130_fd_pr__res_high_po_5p73 l=2.6
xr5d c5s 0 0 sky130_fd_pr__res_high_po_5p73 l=2.6
xr5e c5s 0 0 sky130_fd_pr__res_high_po_5p73 l=2.6

.control
let sat_margin = 10
let bleed_margin = 10
let drop_max = 0
let servo_error = 0
let sink_low = 1
let sink_high = 0
let sink_margin = 10
let index = 0
while index lt 64
  alterparam code = $&index
  reset
  op
  let m1 = v(c1d) - @m.xc1.msky130_fd_pr__nfet_01v8[vdsat]
  let m2 = v(c2d) - v(c2s) - @m.xc2.msky130_fd_pr__nfet_01v8[vdsat]
  let m3 = v(c3s) - v(c3d) - abs(@m.xc3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m4 = v(c4s) - v(c4d) - abs(@m.xc4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let sat_margin = min(sat_margin, min(m1, m2))
  let bleed_margin = min(bleed_margin, min(m3, m4))
  let drop_max = max(drop_max, v(vdd) - v(out1))
  let alpha = v(xcore.sen) / v(out1)
  let servo_error = max(servo_error, abs(v(xcore.sen) - v(xcore.ref)) / alpha)
  let sink = @m.xc5.msky130_fd_pr__nfet_01v8[id]
  let sink_low = min(sink_low, sink)
  let sink_high = max(sink_high, sink)
  let m5 = v(c5d) - v(c5s) - @m.xc5.msky130_fd_pr__nfet_01v8[vdsat]
  let sink_margin = min(sink_margin, m5)
  if index eq 0
    echo code 0: M1 margin $&m1 M2 margin $&m2 MB1 margin $&m3 MB2 margin $&m4 X $&v(xcore.x) VCASP $&v(xcore.vcasp)
  end
  if index eq 63
    echo code 63: M1 margin $&m1 M2 margin $&m2 MB1 margin $&m3 MB2 margin $&m4 X $&v(xcore.x) VCASP $&v(xcore.vcasp)
  end
  let index = index + 1
end
let sat_margin_mv = 1000 * sat_margin
let bleed_margin_mv = 1000 * bleed_margin
let servo_error_mv = 1000 * servo_error
let buffer_current_ma = 500 * (sink_low + sink_high)
let buffer_spread_pct = 100 * (sink_high - sink_low) / (sink_high + sink_low)
echo sat_margin_mv = $&sat_margin_mv
echo bleed_margin_mv = $&bleed_margin_mv
echo rl_drop_max_v = $&drop_max
echo servo_error_mv = $&servo_error_mv
echo buffer_current_ma = $&buffer_current_ma
echo buffer sink spread over the codes: $&buffer_spread_pct percent
let sink_margin_mv = 1000 * sink_margin
echo buffer sink margin over the codes at least $&sink_margin_mv mV
.endc
.end
