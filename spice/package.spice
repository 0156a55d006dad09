* siblna package: bond wires and the RF pad
* VSS reaches the board through an exposed pad or several down-bonds, so its wire is short.
* The pad capacitance returns to the die's VSS.

.subckt package VDD_PIN VSS_PIN RFIN_PIN VDD VSS RFIN
lvdd VDD_PIN vdd_wire 1n
rvdd vdd_wire VDD 0.1
lvss VSS_PIN vss_wire 0.2n
rvss vss_wire VSS 0.05
lrfin RFIN_PIN RFIN 1n
cpad RFIN VSS 0.2p
.ends package
