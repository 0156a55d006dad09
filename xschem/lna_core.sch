v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gen_schematics.py} -600 -1400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -1300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -1270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -1240 0 0 {name=p3 lab=RFIN}
C {devices/opin.sym} -600 -1210 0 0 {name=p4 lab=OUT1}
C {devices/ipin.sym} -600 -1180 0 0 {name=p5 lab=VB}
C {devices/ipin.sym} -600 -1150 0 0 {name=p6 lab=VCAS}
C {devices/ipin.sym} -600 -1120 0 0 {name=p7 lab=VNREF}
T {input stage} 700 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -1150 0 0 {name=CIN model=cap_mim_m3_1 W=30 L=30 MF=28 spiceprefix=X}
C {devices/lab_pin.sym} 700 -1180 0 0 {name=l8 lab=RFIN}
C {devices/lab_pin.sym} 700 -1120 0 0 {name=l9 lab=G}
T {50 pF; its corner with the 50 ohm match sits at 64 MHz, so the MIM spread barely moves the band} 740 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -1000 0 0 {name=M1 L=0.18 W=640 nf=160 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -1000 0 0 {name=l10 lab=G}
C {devices/lab_pin.sym} 720 -1030 0 0 {name=l11 lab=X}
C {devices/lab_pin.sym} 720 -970 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 720 -1000 0 0 {name=l13 lab=VSS}
T {110 mS at 9 mA; 4 um fingers, shared with MR and the replica legs: the best gm at 9 mA whose gate poly stays near 3.3 ohm} 760 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -850 0 0 {name=M2 L=0.15 W=480 nf=64 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -850 0 0 {name=l14 lab=VCAS}
C {devices/lab_pin.sym} 720 -880 0 0 {name=l15 lab=OUT1}
C {devices/lab_pin.sym} 720 -820 0 0 {name=l16 lab=X}
C {devices/lab_pin.sym} 720 -850 0 0 {name=l17 lab=VSS}
T {2.9 mA from the servo; wide, gm 43 mS against 4 mS at X} 760 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 -700 0 0 {name=RL1 L=2.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -730 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 700 -670 0 0 {name=l19 lab=OUT1}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l20 lab=VSS}
T {RL is two units, 104 ohm; each replica load is the same pair} 740 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 -550 0 0 {name=RL2 L=2.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -580 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 700 -520 0 0 {name=l22 lab=OUT1}
C {devices/lab_pin.sym} 680 -550 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 -400 0 0 {name=RF L=5.0 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -430 0 0 {name=l24 lab=OUT1}
C {devices/lab_pin.sym} 700 -370 0 0 {name=l25 lab=F}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l26 lab=VSS}
T {356 ohm, with gm RL sets 16 dB and the match} 740 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -250 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=12 spiceprefix=X}
C {devices/lab_pin.sym} 700 -280 0 0 {name=l27 lab=F}
C {devices/lab_pin.sym} 700 -220 0 0 {name=l28 lab=G}
T {22 pF feedback dc block, corner 20 MHz with RF} 740 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -100 0 0 {name=RB L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l29 lab=VB}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l30 lab=G}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l31 lab=VSS}
T {3 kohm, no switch; the replica has its own bias} 740 -110 0 0 0.2 0.2 {}
T {bleed into the cascode node} 1400 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 -1150 0 0 {name=RSB1 L=1.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -1180 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1400 -1120 0 0 {name=l33 lab=S1}
C {devices/lab_pin.sym} 1380 -1150 0 0 {name=l34 lab=VSS}
T {14 ohm in ten: bleed noise near 4kT/R, 0.25 V at code 63} 1440 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 -1000 0 0 {name=RSB2 L=1.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -1030 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1400 -970 0 0 {name=l36 lab=S1}
C {devices/lab_pin.sym} 1380 -1000 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 -850 0 0 {name=RSB3 L=1.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -880 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1400 -820 0 0 {name=l39 lab=S1}
C {devices/lab_pin.sym} 1380 -850 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 -700 0 0 {name=RSB4 L=1.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -730 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1400 -670 0 0 {name=l42 lab=S1}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 -550 0 0 {name=RSB5 L=1.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -580 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 1400 -520 0 0 {name=l45 lab=S1}
C {devices/lab_pin.sym} 1380 -550 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 -400 0 0 {name=RSB6 L=1.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -430 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1400 -370 0 0 {name=l48 lab=S1}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 -250 0 0 {name=RSB7 L=1.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -280 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1400 -220 0 0 {name=l51 lab=S1}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 -100 0 0 {name=RSB8 L=1.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -130 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1400 -70 0 0 {name=l54 lab=S1}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 50 0 0 {name=RSB9 L=1.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 20 0 0 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 1400 80 0 0 {name=l57 lab=S1}
C {devices/lab_pin.sym} 1380 50 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 200 0 0 {name=RSB10 L=1.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l60 lab=S1}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 350 0 0 {name=MB1 L=0.35 W=1200 nf=150 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l62 lab=VBPF}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l63 lab=S1}
C {devices/lab_pin.sym} 1420 380 0 0 {name=l64 lab=P1}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l65 lab=VDD}
T {low Vt so the servo can reach 17 mA at slow, code 63} 1460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 500 0 0 {name=MB2 L=0.35 W=1600 nf=400 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l66 lab=VCASP}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l67 lab=P1}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l68 lab=X}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l69 lab=P1}
T {cascode in its own n-well, body on source; 4 um fingers keep the well near its ties} 1460 490 0 0 0.2 0.2 {}
T {bleed mirror and cascode bias} 2100 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 -1150 0 0 {name=RSP L=8.67 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -1180 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 2100 -1120 0 0 {name=l71 lab=SP}
C {devices/lab_pin.sym} 2080 -1150 0 0 {name=l72 lab=VSS}
T {forty times the bleed degeneration, so SP copies S1} 2140 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -1000 0 0 {name=MP1 L=0.35 W=30 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 -1000 0 0 {name=l73 lab=VBP}
C {devices/lab_pin.sym} 2120 -1030 0 0 {name=l74 lab=SP}
C {devices/lab_pin.sym} 2120 -970 0 0 {name=l75 lab=P1R}
C {devices/lab_pin.sym} 2120 -1000 0 0 {name=l76 lab=VDD}
T {1:40 of MB1} 2160 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -850 0 0 {name=MP2 L=0.35 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 -850 0 0 {name=l77 lab=VCASP}
C {devices/lab_pin.sym} 2120 -880 0 0 {name=l78 lab=P1R}
C {devices/lab_pin.sym} 2120 -820 0 0 {name=l79 lab=VBP}
C {devices/lab_pin.sym} 2120 -850 0 0 {name=l80 lab=P1R}
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 -700 0 0 {name=RBF L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -730 0 0 {name=l81 lab=VBP}
C {devices/lab_pin.sym} 2100 -670 0 0 {name=l82 lab=VBPF}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l83 lab=VSS}
T {1.2 kohm into 1.8 pF and the bleed gate, above the servo crossover} 2140 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -550 0 0 {name=CBF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -580 0 0 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 2100 -520 0 0 {name=l85 lab=VBPF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -400 0 0 {name=MQ L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l86 lab=VCASP}
C {devices/lab_pin.sym} 2120 -430 0 0 {name=l87 lab=SP}
C {devices/lab_pin.sym} 2120 -370 0 0 {name=l88 lab=VCASP}
C {devices/lab_pin.sym} 2120 -400 0 0 {name=l89 lab=SP}
T {VCASP one low-Vt diode below SP, so MB1 keeps its margin as the bleed and corner move} 2160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -250 0 0 {name=MKQ L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -250 0 0 {name=l90 lab=VNREF}
C {devices/lab_pin.sym} 2120 -280 0 0 {name=l91 lab=VCASP}
C {devices/lab_pin.sym} 2120 -220 0 0 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 2120 -250 0 0 {name=l93 lab=VSS}
T {5 uA, small beside MP1's current in RSP} 2160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -100 0 0 {name=CCASP model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -130 0 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 2100 -70 0 0 {name=l95 lab=VCASP}
T {servo drive} 2800 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -1150 0 0 {name=MD L=0.5 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 -1150 0 0 {name=l96 lab=CTL}
C {devices/lab_pin.sym} 2820 -1180 0 0 {name=l97 lab=VBP}
C {devices/lab_pin.sym} 2820 -1120 0 0 {name=l98 lab=SD}
C {devices/lab_pin.sym} 2820 -1150 0 0 {name=l99 lab=VSS}
T {degenerated, so CTL stays 0.4 V or more below VDD at every bleed current} 2860 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2800 -1000 0 0 {name=RDG L=0.6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 -1030 0 0 {name=l100 lab=SD}
C {devices/lab_pin.sym} 2800 -970 0 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 2780 -1000 0 0 {name=l102 lab=VSS}
T {servo amplifier} 3500 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3500 -1150 0 0 {name=RS1 L=45 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 -1180 0 0 {name=l103 lab=OUT1}
C {devices/lab_pin.sym} 3500 -1120 0 0 {name=l104 lab=SEN}
C {devices/lab_pin.sym} 3480 -1150 0 0 {name=l105 lab=VSS}
T {sense 0.55 OUT1, which keeps the pair's tail above 0.1 V at slow} 3540 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3500 -1000 0 0 {name=RS2 L=55 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 -1030 0 0 {name=l106 lab=SEN}
C {devices/lab_pin.sym} 3500 -970 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 3480 -1000 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -850 0 0 {name=CS model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 -880 0 0 {name=l109 lab=SEN}
C {devices/lab_pin.sym} 3500 -820 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3500 -700 0 0 {name=RR1 L=52 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 -730 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 3500 -670 0 0 {name=l112 lab=REF}
C {devices/lab_pin.sym} 3480 -700 0 0 {name=l113 lab=VSS}
T {0.458 VDD, so OUT1 sits 0.167 VDD below VDD} 3540 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3500 -550 0 0 {name=RR2 L=44 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 -580 0 0 {name=l114 lab=REF}
C {devices/lab_pin.sym} 3500 -520 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 3480 -550 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -400 0 0 {name=MT L=1 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 -400 0 0 {name=l117 lab=VNREF}
C {devices/lab_pin.sym} 3520 -430 0 0 {name=l118 lab=TL}
C {devices/lab_pin.sym} 3520 -370 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 3520 -400 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 -250 0 0 {name=MI1 L=2 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3480 -250 0 0 {name=l121 lab=REF}
C {devices/lab_pin.sym} 3520 -280 0 0 {name=l122 lab=O1}
C {devices/lab_pin.sym} 3520 -220 0 0 {name=l123 lab=TL}
C {devices/lab_pin.sym} 3520 -250 0 0 {name=l124 lab=VSS}
T {low Vt pair, long for gain} 3560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 -100 0 0 {name=MI2 L=2 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3480 -100 0 0 {name=l125 lab=SEN}
C {devices/lab_pin.sym} 3520 -130 0 0 {name=l126 lab=CTL}
C {devices/lab_pin.sym} 3520 -70 0 0 {name=l127 lab=TL}
C {devices/lab_pin.sym} 3520 -100 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3500 50 0 0 {name=ML1 L=2 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 50 0 0 {name=l129 lab=O1}
C {devices/lab_pin.sym} 3520 20 0 0 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 3520 80 0 0 {name=l131 lab=O1}
C {devices/lab_pin.sym} 3520 50 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 200 0 0 {name=ML2 L=2 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 200 0 0 {name=l133 lab=O1}
C {devices/lab_pin.sym} 3520 170 0 0 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 3520 230 0 0 {name=l135 lab=CTL}
C {devices/lab_pin.sym} 3520 200 0 0 {name=l136 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 350 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=20 spiceprefix=X}
C {devices/lab_pin.sym} 3500 320 0 0 {name=l137 lab=CTL}
C {devices/lab_pin.sym} 3500 380 0 0 {name=l138 lab=VSS}
T {dominant pole; returns to VSS so the bleed starts off} 3540 340 0 0 0.2 0.2 {}
T {supply decoupling} 4200 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 4200 -1150 0 0 {name=RCD[39:0] L=0.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 -1180 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 4200 -1120 0 0 {name=l140 lab=DK}
C {devices/lab_pin.sym} 4180 -1150 0 0 {name=l141 lab=VSS}
T {two 107 ohm units a cap, 2.2 ohm in all, damp the package VDD wire to a Q near 1} 4240 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -1000 0 0 {name=MCD[19:0] L=8 W=120 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 -1000 0 0 {name=l142 lab=DK}
C {devices/lab_pin.sym} 4220 -1030 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 4220 -970 0 0 {name=l144 lab=VSS}
C {devices/lab_pin.sym} 4220 -1000 0 0 {name=l145 lab=VSS}
T {7.6 pF each, 182 pF with the buffer's, resonance with the 1 nH wire at 380 MHz} 4260 -1010 0 0 0.2 0.2 {}
