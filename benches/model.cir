siblna model parameters from the core and buffer at the trimmed code
.include corner.inc

* supply through its bond wire resistance, reference current from the bench
vsupply supply 0 dc {vdd}
rsupply supply VDD 0.2
vground VSS 0 0
iref VDD IREF dc 20u

* code held by drivers with an output resistance, calibration off
vcode0 code0_drive 0 {vdd*(floor(code/1)%2)}
vcode1 code1_drive 0 {vdd*(floor(code/2)%2)}
vcode2 code2_drive 0 {vdd*(floor(code/4)%2)}
vcode3 code3_drive 0 {vdd*(floor(code/8)%2)}
vcode4 code4_drive 0 {vdd*(floor(code/16)%2)}
vcode5 code5_drive 0 {vdd*(floor(code/32)%2)}
rcode0 code0_drive CODE0 200
rcode1 code1_drive CODE1 200
rcode2 code2_drive CODE2 200
rcode3 code3_drive CODE3 200
rcode4 code4_drive CODE4 200
rcode5 code5_drive CODE5 200
vcalen CAL_EN 0 0
vclock CAL_CLK 0 0

* source and mixer load
vsource source 0 dc 0 ac 0
rsource source RFIN 50
cmixer RFOUT 0 1p
rmixer RFOUT 0 1k

xdut VDD VSS RFIN RFOUT IREF CAL_CLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CAL_EN CMP siblna

* M1's gate and the servo's output held through switches that stay open (1 Tohm) until
* their sources carry the operating point; VBP and not the bleed gate, because VBP also
* sets VCASP through the bleed's replica
vgate gate_hold 0 dc 0 ac 0
rgate gate_hold xdut.xcore.g 1e12
vservo servo_hold 0 dc 0
rservo servo_hold xdut.xcore.vbp 1e12

* test currents
igate 0 xdut.xcore.g dc 0 ac 0
iout1 0 xdut.OUT1 dc 0 ac 0
irfout 0 RFOUT dc 0 ac 0

.control
set sqrnoise
op
let gate_low = v(xdut.xcore.g) - 0.045
let gate_high = v(xdut.xcore.g) + 0.025
set gate_op = "$&v(xdut.xcore.g)"
set servo_op = "$&v(xdut.xcore.vbp)"
set gate_low = "$&gate_low"
set gate_high = "$&gate_high"
echo op_gate_v = $gate_op
echo op_out1_v = $&v(xdut.OUT1)
echo op_x_v = $&v(xdut.xcore.x)
echo op_rfout_v = $&v(RFOUT)
echo op_supply_a = $&i(vsupply)

* closed loop: the transistors' gain, and the transfers of test currents to RFOUT
alter vsource ac = 1
ac lin 1 666meg 666meg
write model_closed.raw v(source) v(RFIN) v(xdut.xcore.g) v(xdut.OUT1) v(RFOUT)
alter vsource ac = 0
alter igate ac = 1
ac lin 1 666meg 666meg
write model_closed_gate.raw v(RFOUT)
alter igate ac = 0
alter iout1 ac = 1
ac lin 1 666meg 666meg
write model_closed_out1.raw v(RFOUT)
alter iout1 ac = 0
alter irfout ac = 1
ac lin 1 666meg 666meg
write model_closed_rfout.raw v(RFOUT)
alter irfout ac = 0

* open loop, with CF open at dc: gate and servo held at their operating point
alter vgate dc = $gate_op
alter vservo dc = $servo_op
alter rgate = 1m
alter rservo = 1m
* tight tolerances, because the polynomial terms are fitted from these points
option reltol=1e-6 vntol=1e-9
dc vgate $gate_low $gate_high 1m
write model_dc_gate.raw v(xdut.xcore.g) v(xdut.xcore.x) v(xdut.OUT1) v(RFOUT)
dc iout1 -20u 20u 2u
write model_dc_out1.raw v(xdut.OUT1)
dc irfout -100u 100u 10u
write model_dc_rfout.raw v(RFOUT)

* input network: source driven, gate held
alter vsource ac = 1
ac lin 1 666meg 666meg
write model_ac_input.raw v(source) v(RFIN) i(vgate)
alter vsource ac = 0

* OUT1 driven by a test current, gate held
alter iout1 ac = 1
ac lin 1 666meg 666meg
write model_ac_out1.raw v(xdut.OUT1) v(RFOUT) i(vgate)
alter iout1 ac = 0

* gate driven
alter vgate ac = 1
ac lin 1 666meg 666meg
write model_ac_gate.raw v(RFIN) v(xdut.OUT1) i(vgate)
alter vgate ac = 0

* closed loop again for the noise, printed last so that no solver note lands inside it
alter rgate = 1e12
alter rservo = 1e12
noise v(RFOUT) vsource lin 1 666meg 666meg 1
print all
.endc
.end
