* two follower fingers and two sink fingers
.subckt rf_buffer VDD VSS OUT1 RFOUT VBUF
Rw0 VDD vdd__a_0_0t1 1
Rw1 VDD vdd__a_0_0t2 2
Rw2 RFOUT rfout__a_1_0t1 0.5
Rw3 rfout__a_1_0t1 rfout__a_1_0t2 0.4
Rw4 VSS vss__a_2_0t1 1
Rw5 VSS vss__a_2_0t2 3
X0 vdd__a_0_0t1 OUT1 rfout__a_1_0t1 RFOUT sky130_fd_pr__nfet_01v8 w=10 l=0.25
X1 rfout__a_1_0t1 OUT1 vdd__a_0_0t2 RFOUT sky130_fd_pr__nfet_01v8 w=10 l=0.25
X2 rfout__a_1_0t2 VBUF vss__a_2_0t1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X3 vss__a_2_0t2 VBUF rfout__a_1_0t2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
.ends rf_buffer
