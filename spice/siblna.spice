* siblna analog top
* CODE, CAL_EN and CAL_CLK enter through kit buffers, and CMP leaves through one, so the
* logic sees real cell edges. The capacitors named cw* are estimated loads of the wires
* between the cells; each drawn cell brings its own wiring from extraction.

.subckt siblna VDD VSS RFIN RFOUT IREF CAL_CLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CAL_EN CMP

* digital inputs
xbc0 CODE0 VSS VSS VDD VDD C0 sky130_fd_sc_hd__buf_2
xbc1 CODE1 VSS VSS VDD VDD C1 sky130_fd_sc_hd__buf_2
xbc2 CODE2 VSS VSS VDD VDD C2 sky130_fd_sc_hd__buf_2
xbc3 CODE3 VSS VSS VDD VDD C3 sky130_fd_sc_hd__buf_2
xbc4 CODE4 VSS VSS VDD VDD C4 sky130_fd_sc_hd__buf_2
xbc5 CODE5 VSS VSS VDD VDD C5 sky130_fd_sc_hd__buf_2
xben CAL_EN VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2
xbclk CAL_CLK VSS VSS VDD VDD CLK sky130_fd_sc_hd__buf_2
xbcmp Q VSS VSS VDD VDD CMP sky130_fd_sc_hd__buf_2

* blocks
xdac VDD VSS IREF C0 C1 C2 C3 C4 C5 EN VB VCAS VNREF VBUF IREP bias_dac
xcore VDD VSS RFIN OUT1 VB VCAS VNREF lna_core
xbuf VDD VSS OUT1 RFOUT VBUF rf_buffer
xrep VDD VSS IREP VCAS EN VNREF VRP VRN gm_replica
xcmp VDD VSS CLK EN VRP VRN Q strongarm

* wire loads
cwrfin RFIN VSS 40f
cwout1 OUT1 VSS 25f
cwrfout RFOUT VSS 30f
cwvb VB VSS 60f
cwvcas VCAS VSS 60f
cwvnref VNREF VSS 60f
cwvbuf VBUF VSS 20f
cwirep IREP VSS 30f
cwvrp VRP VSS 15f
cwvrn VRN VSS 15f
cwc0 C0 VSS 10f
cwc1 C1 VSS 10f
cwc2 C2 VSS 10f
cwc3 C3 VSS 10f
cwc4 C4 VSS 10f
cwc5 C5 VSS 10f
cwen EN VSS 20f
cwclk CLK VSS 10f
cwq Q VSS 5f
.ends siblna
