siblna gain compression at 666 MHz at the trimmed code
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

* one tone behind 50 ohm
.param tone = {sqrt(8 * 50 * 1m * pwr(10, level_dbm / 10))}
vtone source 0 dc 0 sin(0 {tone} 666meg)
rsource source RFIN 50
cmixer RFOUT 0 1p
rmixer RFOUT 0 1k

xdut VDD VSS RFIN RFOUT IREF CAL_CLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CAL_EN CMP siblna

* a small-signal reference, then 3 dB steps past the clipping of OUT1
.control
option reltol=1e-4
foreach level -40 -24 -21 -18 -15 -12 -9
  alterparam level_dbm = $level
  reset
  tran 2p 60n 0 2p
  write compression_{$level}.raw v(RFIN) v(RFOUT)
end
.endc
.end
