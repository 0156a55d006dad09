siblna two-port stability at the trimmed code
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

* two 50 ohm ports, the mixer load left off so that K judges every passive termination;
* the output port sits on the die's VSS, where the on-chip mixer returns, behind a bias tee
* whose 1 kohm feed keeps the follower at its own operating point
vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 VSS dc 0 ac 1 portnum 2 z0 50
cblock RFOUT port2 1u
lfeed RFOUT feed 1m
rfeed feed VSS 1k

xdut VDD VSS PAD RFOUT IREF CAL_CLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CAL_EN CMP siblna

.control
sp dec 40 10meg 10g
write stability.raw S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
