v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gen_schematics.py} -600 -1400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -1300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -1270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -1240 0 0 {name=p3 lab=IREP}
C {devices/ipin.sym} -600 -1210 0 0 {name=p4 lab=VCAS}
C {devices/ipin.sym} -600 -1180 0 0 {name=p5 lab=CAL_EN}
C {devices/ipin.sym} -600 -1150 0 0 {name=p6 lab=VNREF}
C {devices/opin.sym} -600 -1120 0 0 {name=p7 lab=VRP}
C {devices/opin.sym} -600 -1090 0 0 {name=p8 lab=VRN}
T {enable and own bias} 700 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -1150 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -1150 0 0 {name=l9 lab=CAL_EN}
C {devices/lab_pin.sym} 720 -1180 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 720 -1120 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 720 -1150 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1000 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -1000 0 0 {name=l13 lab=CAL_EN}
C {devices/lab_pin.sym} 720 -1030 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 720 -970 0 0 {name=l15 lab=ENB}
C {devices/lab_pin.sym} 720 -1000 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -850 0 0 {name=MRRC L=0.15 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -850 0 0 {name=l17 lab=VCAS}
C {devices/lab_pin.sym} 720 -880 0 0 {name=l18 lab=IREP}
C {devices/lab_pin.sym} 720 -820 0 0 {name=l19 lab=XRR}
C {devices/lab_pin.sym} 720 -850 0 0 {name=l20 lab=VSS}
T {copies of the dac's MRC and MR} 760 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -700 0 0 {name=MRR L=0.18 W=64 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l21 lab=IREP}
C {devices/lab_pin.sym} 720 -730 0 0 {name=l22 lab=XRR}
C {devices/lab_pin.sym} 720 -670 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 720 -700 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -550 0 0 {name=MOFF L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -550 0 0 {name=l25 lab=ENB}
C {devices/lab_pin.sym} 720 -580 0 0 {name=l26 lab=IREP}
C {devices/lab_pin.sym} 720 -520 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 720 -550 0 0 {name=l28 lab=VSS}
T {legs off after calibration} 760 -560 0 0 0.2 0.2 {}
T {delta chain} 1400 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1150 0 0 {name=MKN L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -1150 0 0 {name=l29 lab=VNREF}
C {devices/lab_pin.sym} 1420 -1180 0 0 {name=l30 lab=KD}
C {devices/lab_pin.sym} 1420 -1120 0 0 {name=l31 lab=KS}
C {devices/lab_pin.sym} 1420 -1150 0 0 {name=l32 lab=VSS}
T {8 uA; MKN, MDN and MTH are large because K rests on their ratio} 1460 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1000 0 0 {name=MKS L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -1000 0 0 {name=l33 lab=CAL_EN}
C {devices/lab_pin.sym} 1420 -1030 0 0 {name=l34 lab=KS}
C {devices/lab_pin.sym} 1420 -970 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1420 -1000 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -850 0 0 {name=MKP L=2 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -850 0 0 {name=l37 lab=KD}
C {devices/lab_pin.sym} 1420 -880 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1420 -820 0 0 {name=l39 lab=KD}
C {devices/lab_pin.sym} 1420 -850 0 0 {name=l40 lab=VDD}
T {long, so push and pull match within 1%} 1460 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=MKU L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l41 lab=CAL_EN}
C {devices/lab_pin.sym} 1420 -730 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1420 -670 0 0 {name=l43 lab=KD}
C {devices/lab_pin.sym} 1420 -700 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -550 0 0 {name=MPU L=2 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -550 0 0 {name=l45 lab=KD}
C {devices/lab_pin.sym} 1420 -580 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1420 -520 0 0 {name=l47 lab=VGA}
C {devices/lab_pin.sym} 1420 -550 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 -400 0 0 {name=RD1 L=14 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -430 0 0 {name=l49 lab=VGA}
C {devices/lab_pin.sym} 1400 -370 0 0 {name=l50 lab=IREP}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l51 lab=VSS}
T {3.5 kohm each side, delta near 73 mV} 1440 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 -250 0 0 {name=RD2 L=14 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -280 0 0 {name=l52 lab=IREP}
C {devices/lab_pin.sym} 1400 -220 0 0 {name=l53 lab=VGB}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MDN L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l55 lab=VNREF}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l56 lab=VGB}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l57 lab=DS}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l58 lab=VSS}
T {push and pull match, so the diode carries no chain current} 1460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 50 0 0 {name=MDS L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 50 0 0 {name=l59 lab=CAL_EN}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l60 lab=DS}
C {devices/lab_pin.sym} 1420 80 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l62 lab=VSS}
T {legs} 2100 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -1150 0 0 {name=MLA L=0.18 W=160 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -1150 0 0 {name=l63 lab=VGA}
C {devices/lab_pin.sym} 2120 -1180 0 0 {name=l64 lab=XA}
C {devices/lab_pin.sym} 2120 -1120 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 2120 -1150 0 0 {name=l66 lab=VSS}
T {a quarter of M1, same fingers} 2160 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -1000 0 0 {name=MLB L=0.18 W=160 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -1000 0 0 {name=l67 lab=VGB}
C {devices/lab_pin.sym} 2120 -1030 0 0 {name=l68 lab=XB}
C {devices/lab_pin.sym} 2120 -970 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 2120 -1000 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -850 0 0 {name=MCA L=0.15 W=192 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -850 0 0 {name=l71 lab=VCAS}
C {devices/lab_pin.sym} 2120 -880 0 0 {name=l72 lab=DA}
C {devices/lab_pin.sym} 2120 -820 0 0 {name=l73 lab=XA}
C {devices/lab_pin.sym} 2120 -850 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -700 0 0 {name=MCB L=0.15 W=192 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l75 lab=VCAS}
C {devices/lab_pin.sym} 2120 -730 0 0 {name=l76 lab=DB}
C {devices/lab_pin.sym} 2120 -670 0 0 {name=l77 lab=XB}
C {devices/lab_pin.sym} 2120 -700 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 -550 0 0 {name=RA1 L=2.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -580 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 2100 -520 0 0 {name=l80 lab=DA}
C {devices/lab_pin.sym} 2080 -550 0 0 {name=l81 lab=VSS}
T {the RL pair, so the decision is gm RL against K} 2140 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 -400 0 0 {name=RA2 L=2.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -430 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 2100 -370 0 0 {name=l83 lab=DA}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 -250 0 0 {name=RB1 L=2.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -280 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 2100 -220 0 0 {name=l86 lab=DB}
C {devices/lab_pin.sym} 2080 -250 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 -100 0 0 {name=RB2 L=2.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -130 0 0 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 2100 -70 0 0 {name=l89 lab=DB}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l90 lab=VSS}
T {threshold} 2800 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 -1150 0 0 {name=RK1 L=17.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 -1180 0 0 {name=l91 lab=DB}
C {devices/lab_pin.sym} 2800 -1120 0 0 {name=l92 lab=K1}
C {devices/lab_pin.sym} 2780 -1150 0 0 {name=l93 lab=VSS}
T {K is the ratio of RK to RD times the current ratio} 2840 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 -1000 0 0 {name=RK2 L=17.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 -1030 0 0 {name=l94 lab=K1}
C {devices/lab_pin.sym} 2800 -970 0 0 {name=l95 lab=K2}
C {devices/lab_pin.sym} 2780 -1000 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 -850 0 0 {name=RK3 L=17.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 -880 0 0 {name=l97 lab=K2}
C {devices/lab_pin.sym} 2800 -820 0 0 {name=l98 lab=K3}
C {devices/lab_pin.sym} 2780 -850 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 -700 0 0 {name=RK4 L=17.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 -730 0 0 {name=l100 lab=K3}
C {devices/lab_pin.sym} 2800 -670 0 0 {name=l101 lab=VRP}
C {devices/lab_pin.sym} 2780 -700 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 -550 0 0 {name=RN1 L=17.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 -580 0 0 {name=l103 lab=DA}
C {devices/lab_pin.sym} 2800 -520 0 0 {name=l104 lab=N1}
C {devices/lab_pin.sym} 2780 -550 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 -400 0 0 {name=RN2 L=17.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 -430 0 0 {name=l106 lab=N1}
C {devices/lab_pin.sym} 2800 -370 0 0 {name=l107 lab=N2}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 -250 0 0 {name=RN3 L=17.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 -280 0 0 {name=l109 lab=N2}
C {devices/lab_pin.sym} 2800 -220 0 0 {name=l110 lab=N3}
C {devices/lab_pin.sym} 2780 -250 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 -100 0 0 {name=RN4 L=17.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 -130 0 0 {name=l112 lab=N3}
C {devices/lab_pin.sym} 2800 -70 0 0 {name=l113 lab=VRN}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 50 0 0 {name=CKP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 20 0 0 {name=l115 lab=VRP}
C {devices/lab_pin.sym} 2800 80 0 0 {name=l116 lab=VSS}
T {holds the comparator's kickback under a tenth of an LSB} 2840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 200 0 0 {name=CKN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 170 0 0 {name=l117 lab=VRN}
C {devices/lab_pin.sym} 2800 230 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 350 0 0 {name=MTH L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 350 0 0 {name=l119 lab=VNREF}
C {devices/lab_pin.sym} 2820 320 0 0 {name=l120 lab=VRP}
C {devices/lab_pin.sym} 2820 380 0 0 {name=l121 lab=TS}
C {devices/lab_pin.sym} 2820 350 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 500 0 0 {name=MTS L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l123 lab=CAL_EN}
C {devices/lab_pin.sym} 2820 470 0 0 {name=l124 lab=TS}
C {devices/lab_pin.sym} 2820 530 0 0 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 2820 500 0 0 {name=l126 lab=VSS}
