siblna input match at the trimmed code
.include corner.inc

* supply, ground and RF input through the package, reference current from the bench
vsupply supply 0 dc {vdd}
xpackage supply 0 RFIN VDD VSS PAD package
iref supply IREF dc {iref}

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
vsource source 0 dc 0 ac 1
rsource source RFIN 50
cmixer RFOUT VSS 1p
rmixer RFOUT VSS 1k

xdut VDD VSS PAD RFOUT IREF CAL_CLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CAL_EN CMP siblna

.control
ac lin 57 470meg 862meg
write s11.raw v(source) v(RFIN)
.endc
.end
