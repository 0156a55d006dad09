source [file join [file dirname [info script]] common.tcl]
start gm_replica

# sizes, as in the schematic
set MLA {W 160 L 0.18 nf 20}
set MCA {W 192 L 0.15 nf 24}
set MRRC {W 80 L 0.15 nf 8}
set MRR {W 64 L 0.18 nf 8}
set SWITCH {W 1 L 0.15 nf 1}
set MIN {W 0.5 L 0.15 nf 1}
set SINK {W 8 L 8 nf 1}
set FOOT {W 4 L 0.15 nf 1}
set MKP {W 80 L 2 nf 8}
set LOAD {L 2.4}
set RD {L 14}
set RK {L 17.3}
set MIM {W 10 L 10}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set wide sky130_fd_pr__res_high_po_5p73
set narrow sky130_fd_pr__res_high_po_1p41

# Floor plan: the NMOS row under its channel, with the two legs on one
# diffusion between dummies and their cascodes beside them; then the PMOS
# devices and every resistor in one row under the second channel; the two
# kickback capacitors over a third channel. The loads and the threshold
# chains are interleaved, all of one orientation. Trunks on the right join
# the channels.

# NMOS row
set tallest [dict get [mos_geometry $nfet 0 0 $MCA] ring_y]
set row_y 0
set lanes_a [channel [expr {$tallest + 1.4}] {VSS XA XB DA DB VCAS VGA VGB IREP XRR ENB CAL_EN KD KS VNREF DS TS VRP}]

set cursor 0
place_matched {XMLA XMLB} $nfet $MLA
foreach leg {A B} {
    set columns [dict get $parts XML$leg geometry columns]
    tie XML$leg drain X$leg $lanes_a [lmap k {2 10 18} {lindex $columns $k}]
    tie XML$leg source VSS $lanes_a [lmap k {5 13} {lindex $columns $k}]
    tie XML$leg gate VG$leg $lanes_a
}

foreach leg {A B} {
    place XMC$leg $nfet $MCA viagr 100
    set columns [dict get $parts XMC$leg geometry columns]
    tie XMC$leg drain D$leg $lanes_a [lmap k {0 8 16 22} {lindex $columns $k}]
    tie XMC$leg source X$leg $lanes_a [lmap k {3 11 19} {lindex $columns $k}]
    tie XMC$leg gate VCAS $lanes_a
    tie XMC$leg body VSS $lanes_a
}

foreach {name size drain gate source} [list \
        XMRRC $MRRC IREP VCAS XRR XMRR $MRR XRR IREP VSS XMOFF $SWITCH IREP ENB VSS XMIN $MIN ENB CAL_EN VSS \
        XMKN $SINK KD VNREF KS XMKS $FOOT KS CAL_EN VSS XMDN $SINK VGB VNREF DS XMDS $FOOT DS CAL_EN VSS \
        XMTH $SINK VRP VNREF TS XMTS $FOOT TS CAL_EN VSS] {
    place $name $nfet $size viagr 100
    tie $name drain $drain $lanes_a
    tie $name gate $gate $lanes_a
    tie $name source $source $lanes_a
    tie $name body VSS $lanes_a
}
set right_end $cursor

# PMOS devices and resistors
set tallest [dict get [res_geometry $narrow 0 0 [dict get $RK L]] ring_y]
set row_y [expr {[dict get $lanes_a VRP] + $tallest + 1.5}]
set lanes_b [channel [expr {$row_y + $tallest + 1.4}] {VDD VSS DA DB VGA VGB IREP KD ENB CAL_EN K1 K2 K3 N1 N2 N3 VRP VRN}]

set cursor 0
foreach {name size drain gate} [list XMIP $SWITCH ENB CAL_EN XMKU $SWITCH KD CAL_EN XMKP $MKP KD KD XMPU $MKP VGA KD] {
    place $name $pfet $size viagr 100
    tie $name drain $drain $lanes_b
    tie $name gate $gate $lanes_b
    tie $name source VDD $lanes_b
    tie $name body VDD $lanes_b
}

foreach {name top} {XRA1 DA XRB1 DB XRB2 DB XRA2 DA} {
    set load [place_resistor $name $wide $LOAD viagr 100]
    tie_resistor $load top $top $lanes_b -1.5
    tie_resistor $load bottom VDD $lanes_b 1.5
    tie_resistor $load body VSS $lanes_b
}

foreach {name top bottom} {XRD1 VGA IREP XRD2 IREP VGB} {
    set resistor [place_resistor $name $narrow $RD viagr 100]
    tie_resistor $resistor top $top $lanes_b -0.4
    tie_resistor $resistor bottom $bottom $lanes_b 0.4
    tie_resistor $resistor body VSS $lanes_b
}

foreach {name top bottom} {XRK1 DB K1 XRN1 DA N1 XRN2 N1 N2 XRK2 K1 K2 XRK3 K2 K3 XRN3 N2 N3 XRN4 N3 VRN XRK4 K3 VRP} {
    set resistor [place_resistor $name $narrow $RK viagr 100]
    tie_resistor $resistor top $top $lanes_b -0.4
    tie_resistor $resistor bottom $bottom $lanes_b 0.4
    tie_resistor $resistor body VSS $lanes_b
}
set right_end [expr {max($right_end, $cursor)}]

# kickback capacitors
set lanes_c [channel [expr {[dict get $lanes_b VRN] + 1.0}] {VSS VRP VRN}]
set cap_y [expr {[dict get $lanes_c VRN] + 7.8}]
set cap_x 6
foreach {name net} {XCKP VRP XCKN VRN} {
    mim $name $cap_x $cap_y $MIM $net VSS $lanes_c
    set cap_x [expr {$cap_x + 13.2}]
}

# trunks
set x [expr {$right_end + 1.0}]
foreach net {VSS IREP CAL_EN VRP VRN DA DB VGA VGB KD ENB} {
    trunk $net $x [list $lanes_a $lanes_b $lanes_c]
    set x [expr {$x + 0.8}]
}
set edge [expr {$x + 0.8}]
foreach net {VCAS VNREF} {land $net [dict get $lanes_a $net] $edge}
foreach net {VDD VRN} {land $net [dict get $lanes_b $net] $edge}
draw_tracks

# ports, in the schematic's order
edge_pin VDD $lanes_b $edge
trunk_pin VSS
trunk_pin IREP
edge_pin VCAS $lanes_a $edge
trunk_pin CAL_EN
edge_pin VNREF $lanes_a $edge
trunk_pin VRP
edge_pin VRN $lanes_b $edge

finish gm_replica
quit -noprompt
