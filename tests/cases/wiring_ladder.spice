* three fingers on a ladder of 1 ohm rail steps and 2 ohm rungs from VSS,
* gates fed from two tied plates through 1 and 3 ohm, 1 ohm, then 3 ohm each
.subckt ladder VSS RFIN X
Rw0 VSS vss__a_0_0n1 1
Rw1 vss__a_0_0n1 vss__a_0_0n2 1
Rw2 vss__a_0_0n2 vss__a_0_0n3 1
Rw3 vss__a_0_0n1 vss__a_0_0t1 2
Rw4 vss__a_0_0n2 vss__a_0_0t2 2
Rw5 vss__a_0_0n3 vss__a_0_0t3 2
Rw6 VSS vss__w_0_0t9 100
Rw7 g__a_9_9t1 g__a_9_9n4 1
Rw8 g__a_9_9t2 g__a_9_9n4 3
Rw9 g__a_9_9t3 g__a_9_9n4 1
Rw10 g__a_9_9n4 g__a_9_9n5 1
Rw11 g__a_9_9n5 g__a_9_9t11 3
Rw12 g__a_9_9n5 g__a_9_9t12 3
Rw13 g__a_9_9n5 g__a_9_9t13 3
Rw14 g__a_9_9n5 g__a_9_9t14 1
Rw15 g__a_9_9n5 g__a_9_9t15 1
Rw16 X x__a_3_3t1 0.5
Rw17 X x__a_3_3t2 0.5
X0 RFIN g__a_9_9t1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 RFIN g__a_9_9t2 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 f g__a_9_9t3 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 x__a_3_3t1 g__a_9_9t11 vss__a_0_0t1 vss__w_0_0t9 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X4 vss__a_0_0t2 g__a_9_9t12 x__a_3_3t1 vss__w_0_0t9 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58
+ w=2 l=0.18
X5 x__a_3_3t2 g__a_9_9t13 vss__a_0_0t3 vss__w_0_0t9 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X6 vss__a_0_0t3 VSS vss__a_0_0t3 vss__w_0_0t9 sky130_fd_pr__nfet_01v8 w=2 l=0.18
X7 x__a_3_3t2 g__a_9_9t14 VSS vss__w_0_0t9 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.18
X8 x__a_3_3t2 g__a_9_9t15 VSS vss__w_0_0t9 sky130_fd_pr__nfet_01v8 w=2 l=0.15
X9 f VSS VSS sky130_fd_pr__res_high_po_5p73 l=2.4
Cw0 g__a_9_9n4 VSS 2e-15
.ends ladder
