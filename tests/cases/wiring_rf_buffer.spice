* two follower fingers, two sink fingers and two degeneration units
.subckt rf_buffer VDD VSS OUT1 RFOUT VBUF
Rw0 VDD vdd__a_0_0t1 1
Rw1 VDD vdd__a_0_0t2 2
Rw2 RFOUT rfout__a_1_0t1 0.5
Rw3 rfout__a_1_0t1 rfout__a_1_0t2 0.4
Rw4 ss__a_2_0t1 ss__a_2_0n1 1
Rw5 ss__a_2_0t2 ss__a_2_0n2 1
Rw6 ss__a_2_0n1 ss__a_2_0n2 0.4
Rw7 ss__a_2_0n2 ss__a_4_0n1 0.2
Rw8 ss__a_4_0n1 ss__a_4_0t1 2
Rw9 ss__a_4_0n1 ss__a_4_0t2 2
Rw10 vss__a_5_0t1 vss__a_5_0n1 2
Rw11 vss__a_5_0t2 vss__a_5_0n1 2
Rw12 vss__a_5_0n1 VSS 0.1
Rw13 OUT1 out1__a_3_0n1 2
Rw14 out1__a_3_0n1 out1__a_3_0n2 1
Rw15 out1__a_3_0n1 out1__a_3_0t1 50
Rw16 out1__a_3_0n2 out1__a_3_0t2 50
X0 vdd__a_0_0t1 out1__a_3_0t1 rfout__a_1_0t1 RFOUT sky130_fd_pr__nfet_01v8 w=5 l=0.18
X1 rfout__a_1_0t1 out1__a_3_0t2 vdd__a_0_0t2 RFOUT sky130_fd_pr__nfet_01v8 w=5 l=0.18
X2 rfout__a_1_0t2 VBUF ss__a_2_0t1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X3 ss__a_2_0t2 VBUF rfout__a_1_0t2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X4 ss__a_4_0t1 vss__a_5_0t1 VSS sky130_fd_pr__res_high_po_5p73 l=2.6
X5 vss__a_5_0t2 ss__a_4_0t2 VSS sky130_fd_pr__res_high_po_5p73 l=2.6
.ends rf_buffer
