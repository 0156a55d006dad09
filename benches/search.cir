siblna comparator decisions at the 64 codes, then the search from code 63
.include corner.inc

* every code is applied at a rising clock edge and held for one period, as in the search,
* and the decision latched at its falling edge is read before the next code
.param period=100e-9 hold={period} first=50e-9
.param handover={first+64*hold+1e-9} release={first+63*hold-30e-9}

* supply, ground and RF input through the package, reference current from the bench
vsupply supply 0 dc {vdd}
xpackage supply 0 RFIN VDD VSS PAD package
iref supply IREF dc {iref}

* clock and reset through real source impedances
vclock clock_drive 0 pulse(0 {vdd} {first} 200p 200p {period/2-200e-12} {period})
rclock clock_drive CAL_CLK 100
vreset reset_drive 0 pwl(0 0 {release} 0 {release+200e-12} {vdd})
rreset reset_drive RST_N 100

* code sweep from 0 to 63, one square wave per bit
vsweep0 sweep0 0 pulse(0 {vdd} {first+hold} 200p 200p {hold-200e-12} {2*hold})
vsweep1 sweep1 0 pulse(0 {vdd} {first+2*hold} 200p 200p {2*hold-200e-12} {4*hold})
vsweep2 sweep2 0 pulse(0 {vdd} {first+4*hold} 200p 200p {4*hold-200e-12} {8*hold})
vsweep3 sweep3 0 pulse(0 {vdd} {first+8*hold} 200p 200p {8*hold-200e-12} {16*hold})
vsweep4 sweep4 0 pulse(0 {vdd} {first+16*hold} 200p 200p {16*hold-200e-12} {32*hold})
vsweep5 sweep5 0 pulse(0 {vdd} {first+32*hold} 200p 200p {32*hold-200e-12} {64*hold})

* the pins follow the sweep with CAL_EN high until the logic has applied its first
* trial code, so the search starts straight from code 63
bcode0 code0_drive 0 v = time < {handover} ? v(sweep0) : v(logic_code0)
bcode1 code1_drive 0 v = time < {handover} ? v(sweep1) : v(logic_code1)
bcode2 code2_drive 0 v = time < {handover} ? v(sweep2) : v(logic_code2)
bcode3 code3_drive 0 v = time < {handover} ? v(sweep3) : v(logic_code3)
bcode4 code4_drive 0 v = time < {handover} ? v(sweep4) : v(logic_code4)
bcode5 code5_drive 0 v = time < {handover} ? v(sweep5) : v(logic_code5)
bcalen cal_en_drive 0 v = time < {handover} ? {vdd} : v(logic_cal_en)
rcode0 code0_drive CODE0 200
rcode1 code1_drive CODE1 200
rcode2 code2_drive CODE2 200
rcode3 code3_drive CODE3 200
rcode4 code4_drive CODE4 200
rcode5 code5_drive CODE5 200
rcalen cal_en_drive CAL_EN 200

* source and mixer load
vsource source 0 dc 0
rsource source RFIN 50
cmixer RFOUT VSS 1p
rmixer RFOUT VSS 1k

xlogic CAL_CLK RST_N CMP logic_code0 logic_code1 logic_code2 logic_code3 logic_code4 logic_code5
+ logic_cal_en DONE siblna_cal_dig
xdut VDD VSS PAD RFOUT IREF CAL_CLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CAL_EN CMP siblna

* trapezoidal integration stalls in sub-picosecond steps at some of the comparator's
* precharge edges, for minutes at a time, so this deck integrates by Gear
.options method=gear

.save v(RST_N) v(DONE) v(CAL_EN) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(CODE5) v(CMP)
.save v(xdut.xrep.VGA) v(xdut.xrep.VGB) v(xdut.VB)
.control
tran 0.2n 7.85u 0 1n
write search.raw
.endc
.end
