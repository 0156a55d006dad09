siblna bleed servo loop gain at codes 0 and 63
* Each code has two copies of the core. In copy a a large capacitor from an ac source
* forces the servo's sense input, so the loop is open at ac and its dc point is kept;
* copy b stays closed and gives the sense low-pass, which copy a bypasses.

.param code_low=0 code_high=63

.subckt servo_rig VDD VSS B0 B1 B2 B3 B4 B5
xdac VDD VSS IREF B0 B1 B2 B3 B4 B5 VSS VB VCAS VNREF VBUF IREP bias_dac
xcore VDD VSS RFIN OUT1 VB VCAS VNREF lna_core
xbuf VDD VSS OUT1 RFOUT VBUF rf_buffer
iref VDD IREF 20u
rsource RFIN VSS 50
cmixer RFOUT VSS 1p
rmixer RFOUT VSS 1k
.ends servo_rig

vdd VDD 0 {vdd}
vlow0 L0 0 0
vhigh1 H1 0 {vdd}

xla VDD 0 L0 L0 L0 L0 L0 L0 servo_rig
xlb VDD 0 L0 L0 L0 L0 L0 L0 servo_rig
xha VDD 0 H1 H1 H1 H1 H1 H1 servo_rig
xhb VDD 0 H1 H1 H1 H1 H1 H1 servo_rig

* injection into the open copies, excitation of the closed ones
vinjl injl 0 dc 0 ac 1
cinjl injl xla.xcore.SEN 1
vinjh injh 0 dc 0 ac 1
cinjh injh xha.xcore.SEN 1
iexcl 0 xlb.OUT1 dc 0 ac 1m
iexch 0 xhb.OUT1 dc 0 ac 1m

.control
ac dec 40 10 1e9
let tl = -v(xla.OUT1) * v(xlb.xcore.SEN) / v(xlb.OUT1) / v(injl)
let th = -v(xha.OUT1) * v(xhb.xcore.SEN) / v(xhb.OUT1) / v(injh)
let ml = db(tl)
let mh = db(th)
let pl = 180 + 180 / pi * cph(tl)
let ph = 180 + 180 / pi * cph(th)
meas ac ugf_low when ml=0 fall=1
meas ac ugf_high when mh=0 fall=1
meas ac pm_low find pl when ml=0 fall=1
meas ac pm_high find ph when mh=0 fall=1
meas ac dc_gain_low find ml at=10
meas ac dc_gain_high find mh at=10
let pm = min(pm_low, pm_high)
echo pm_deg = $&pm
.endc
.end
