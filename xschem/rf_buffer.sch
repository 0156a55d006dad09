v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/gen_schematics.py} -600 -1400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -1300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -1270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -1240 0 0 {name=p3 lab=OUT1}
C {devices/opin.sym} -600 -1210 0 0 {name=p4 lab=RFOUT}
C {devices/ipin.sym} -600 -1180 0 0 {name=p5 lab=VBUF}
T {source follower} 700 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -1150 0 0 {name=MF L=0.18 W=400 nf=80 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -1150 0 0 {name=l6 lab=OUT1}
C {devices/lab_pin.sym} 720 -1180 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 720 -1120 0 0 {name=l8 lab=RFOUT}
C {devices/lab_pin.sym} 720 -1150 0 0 {name=l9 lab=RFOUT}
T {wide and short for gm at 5 mA, its noise being most of the buffer's; 5 um fingers combed at both ends keep the gate poly near 2.4 ohm; own p-well over deep n-well, body on source} 760 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -1000 0 0 {name=MS L=0.5 W=500 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -1000 0 0 {name=l10 lab=VBUF}
C {devices/lab_pin.sym} 720 -1030 0 0 {name=l11 lab=RFOUT}
C {devices/lab_pin.sym} 720 -970 0 0 {name=l12 lab=SS}
C {devices/lab_pin.sym} 720 -1000 0 0 {name=l13 lab=VSS}
T {5 mA sink; wide for a low overdrive, so it stays saturated at slow above the 0.22 V across RS} 760 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 -850 0 0 {name=RS[4:0] L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -880 0 0 {name=l14 lab=SS}
C {devices/lab_pin.sym} 700 -820 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 680 -850 0 0 {name=l16 lab=VSS}
T {43 ohm in five units, gm RS near 2, cuts the sink's noise current about threefold; about 1 mA a unit, 190 uA per um of width} 740 -860 0 0 0.2 0.2 {}
T {supply decoupling} 1400 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 -1150 0 0 {name=RCD[7:0] L=0.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -1180 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1400 -1120 0 0 {name=l18 lab=DK}
C {devices/lab_pin.sym} 1380 -1150 0 0 {name=l19 lab=VSS}
T {two 107 ohm units a cap, 2.2 ohm in all, damp the package VDD wire to a Q near 1} 1440 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1000 0 0 {name=MCD[3:0] L=8 W=120 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -1000 0 0 {name=l20 lab=DK}
C {devices/lab_pin.sym} 1420 -1030 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1420 -970 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1420 -1000 0 0 {name=l23 lab=VSS}
T {7.6 pF each, 182 pF with the buffer's, resonance with the 1 nH wire at 380 MHz} 1460 -1010 0 0 0.2 0.2 {}
