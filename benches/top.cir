siblna from power-up, a 666 MHz tone after calibration
.include corner.inc

* supply, ground and RF input through the package, reference current from the bench
vsupply supply 0 pwl(0 0 0.5u {vdd})
xpackage supply 0 RFIN VDD VSS PAD package
iref supply IREF pwl(0 0 0.5u {iref})

* clock and power-on reset through real source impedances
vclock clock_drive 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
rclock clock_drive CAL_CLK 100
vreset reset_drive 0 pwl(0 0 1u 0 1.0002u {vdd})
rreset reset_drive RST_N 100

* tone from the 50 ohm source once the latest settling window has closed, so that
* the calibration and the settling check run without it (tone_start from top.py); mixer load
vsource source 0 dc 0 sin(0 20m 666meg {tone_start})
rsource source RFIN 50
cmixer RFOUT VSS 1p
rmixer RFOUT VSS 1k

xlogic CAL_CLK RST_N CMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CAL_EN DONE siblna_cal_dig
xdut VDD VSS PAD RFOUT IREF CAL_CLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CAL_EN CMP siblna

.save v(RST_N) v(DONE) v(CAL_EN) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(CODE5)
.save v(RFIN) v(RFOUT) v(VSS) v(xdut.xcore.G) v(xdut.OUT1)
.control
tran 0.2n 6.4u 0 1n
write top.raw
.endc
.end
