siblna noise figure at 666 MHz at the trimmed code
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

* the band sweep first, then one frequency point, so that `print all` names every device's
* noise on its own line; KLU breaks .noise, so this deck keeps the default sparse solver
* every analysis runs before the printout, because their solver notes would land inside it
.control
set sqrnoise
op
ac lin 1 666meg 666meg
write nf_ac.raw v(source) v(RFOUT) v(VSS)
noise v(RFOUT,VSS) vsource lin 15 470meg 862meg 1
setplot noise1
write nf_band.raw onoise_spectrum inoise_spectrum onoise_rsource

* the sweep made noise1 and its integral noise2; one point makes no integral
noise v(RFOUT,VSS) vsource lin 1 666meg 666meg 1
setplot noise3
print all
.endc
.end
