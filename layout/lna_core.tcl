source [file join [file dirname [info script]] common.tcl]
start lna_core

# sizes, as in the schematic
set M1 {W 640 L 0.18 nf 80}
set M2 {W 480 L 0.15 nf 64}
set MKQ {W 2 L 4 nf 1}
set MT {W 8 L 1 nf 4}
set MI {W 32 L 2 nf 8}
set MB1 {W 1200 L 0.35 nf 150}
set MB2 {W 1600 L 0.35 nf 200}
set MP1 {W 30 L 0.35 nf 3}
set MP2 {W 40 L 0.35 nf 4}
set MQ {W 1 L 4 nf 1}
set MD {W 40 L 0.5 nf 8}
set ML {W 16 L 2 nf 4}
set RL {L 2.4}
set RF {L 5.0}
set RSB {L 1.2}
set RB {L 12}
set RSP {L 8.67}
set RBF {L 4}
set RDG {L 0.6}
set RS1 {L 45}
set RS2 {L 55}
set RR1 {L 52}
set RR2 {L 44}
set MIM {W 30 L 30}
set MIM_CS {W 20 L 20}

set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set wide sky130_fd_pr__res_high_po_5p73
set narrow sky130_fd_pr__res_high_po_1p41

# Floor plan, bottom up: the NMOS row with M1 between dummies and M2 beside
# it; the bleed cascode MB2 in its own n-well; the bleed source MB1 with the
# mirror and the servo loads; every resistor; eleven rows of MIM units. Each
# row has its channel above it and trunks on the right join the channels.

proc columns_at {name indices} {
    global parts
    set columns [dict get $parts $name geometry columns]
    return [lmap k $indices {lindex $columns $k}]
}

# NMOS row
set row_y 0
set tallest [dict get [mos_geometry $nfet 0 0 $M1] ring_y]
set lanes_1 [channel [expr {$tallest + 1.4}] {VSS X G OUT1 VCAS VCASP VNREF VBP SD TL O1 SEN CTL REF}]

set cursor 0
place_matched XM1 $nfet $M1
tie XM1 drain X $lanes_1 [columns_at XM1 {4 20 36 52 68}]
tie XM1 source VSS $lanes_1 [columns_at XM1 {11 27 43 59 75}]
tie XM1 gate G $lanes_1

place XM2 $nfet $M2 viagr 100
tie XM2 drain OUT1 $lanes_1 [columns_at XM2 {0 8 16 24 32 40 48 56 62}]
tie XM2 source X $lanes_1 [columns_at XM2 {3 11 19 27 35 43 51 59}]
tie XM2 gate VCAS $lanes_1
tie XM2 body VSS $lanes_1

foreach {name model size drain gate source} [list \
        XMKQ $nfet $MKQ VCASP VNREF VSS XMD $nfet $MD VBP CTL SD XMT $nfet $MT TL VNREF VSS \
        XMI1 $nlvt $MI O1 REF TL XMI2 $nlvt $MI CTL SEN TL] {
    place $name $model $size viagr 100
    tie $name drain $drain $lanes_1
    tie $name gate $gate $lanes_1
    tie $name source $source $lanes_1
    tie $name body VSS $lanes_1
}
set right_end $cursor

# bleed cascode, body on its source
set tallest [dict get [mos_geometry $plvt 0 0 $MB2] ring_y]
set row_y [expr {[dict get $lanes_1 REF] + $tallest + 1.5}]
set lanes_2 [channel [expr {$row_y + $tallest + 1.4}] {X VCASP P1 VBP P1R}]

set cursor 0
place XMB2 $plvt $MB2 viagr 100
tie XMB2 drain X $lanes_2 [columns_at XMB2 {0 20 40 60 80 100 120 140 160 180}]
tie XMB2 source P1 $lanes_2 [columns_at XMB2 {11 31 51 71 91 111 131 151 171 191}]
tie XMB2 gate VCASP $lanes_2
tie XMB2 body P1 $lanes_2

place XMP2 $plvt $MP2 viagr 100
tie XMP2 drain VBP $lanes_2
tie XMP2 gate VCASP $lanes_2
tie XMP2 source P1R $lanes_2
tie XMP2 body P1R $lanes_2
set right_end [expr {max($right_end, $cursor)}]

# bleed source, mirror and servo loads
set tallest [dict get [mos_geometry $plvt 0 0 $MP1] ring_y]
set row_y [expr {[dict get $lanes_2 P1R] + $tallest + 1.5}]
set lanes_3 [channel [expr {$row_y + $tallest + 1.4}] {VDD P1 VBPF S1 P1R VBP SP VCASP CTL O1}]

set cursor 0
place XMB1 $plvt $MB1 viagr 100
tie XMB1 drain P1 $lanes_3 [columns_at XMB1 {0 20 40 60 80 100 120 140}]
tie XMB1 source S1 $lanes_3 [columns_at XMB1 {11 31 51 71 91 111 131}]
tie XMB1 gate VBPF $lanes_3
tie XMB1 body VDD $lanes_3

foreach {name model size drain gate source body} [list \
        XMP1 $plvt $MP1 P1R VBP SP VDD XMQ $plvt $MQ VCASP VCASP SP SP \
        XML1 $pfet $ML O1 O1 VDD VDD XML2 $pfet $ML CTL O1 VDD VDD] {
    place $name $model $size viagr 100
    tie $name drain $drain $lanes_3
    tie $name gate $gate $lanes_3
    tie $name source $source $lanes_3
    tie $name body $body $lanes_3
}
set right_end [expr {max($right_end, $cursor)}]

# resistors, all of one orientation
set tallest [dict get [res_geometry $narrow 0 0 [dict get $RS2 L]] ring_y]
set row_y [expr {[dict get $lanes_3 O1] + $tallest + 1.5}]
set lanes_4 [channel [expr {$row_y + $tallest + 1.4}] {VDD VSS OUT1 F S1 G VB SP VBPF VBP SD SEN REF}]

set cursor 0
set resistors [list XRL1 $wide $RL OUT1 VDD XRL2 $wide $RL OUT1 VDD XRF $wide $RF F OUT1]
for {set unit 1} {$unit <= 10} {incr unit} {
    lappend resistors XRSB$unit $wide $RSB S1 VDD
}
lappend resistors XRB $narrow $RB G VB XRSP $wide $RSP SP VDD XRBF $narrow $RBF VBPF VBP \
    XRDG $narrow $RDG SD VSS XRS1 $narrow $RS1 SEN OUT1 XRR1 $narrow $RR1 REF VDD \
    XRS2 $narrow $RS2 VSS SEN XRR2 $narrow $RR2 VSS REF
foreach {name model size top bottom} $resistors {
    set resistor [place_resistor $name $model $size viagr 100]
    set offset [expr {$model eq $wide ? 1.5 : 0.4}]
    tie_resistor $resistor top $top $lanes_4 -$offset
    tie_resistor $resistor bottom $bottom $lanes_4 $offset
    tie_resistor $resistor body VSS $lanes_4
}
set right_end [expr {max($right_end, $cursor)}]

# MIM units, six to a row, each row over a channel of its own
set units {
    {CIN RFIN G CIN RFIN G CIN RFIN G CIN RFIN G CIN RFIN G CIN RFIN G}
    {CIN RFIN G CIN RFIN G CIN RFIN G CIN RFIN G CIN RFIN G CIN RFIN G}
    {CIN RFIN G CIN RFIN G CIN RFIN G CIN RFIN G CIN RFIN G CIN RFIN G}
    {CIN RFIN G CIN RFIN G CIN RFIN G CIN RFIN G CIN RFIN G CIN RFIN G}
    {CIN RFIN G CIN RFIN G CIN RFIN G CIN RFIN G CF F G CF F G}
    {CF F G CF F G CF F G CF F G CF F G CF F G}
    {CF F G CF F G CF F G CF F G CBF VDD VBPF CS SEN VSS}
    {CCASP VDD VCASP CCASP VDD VCASP CC CTL VSS CC CTL VSS CC CTL VSS CC CTL VSS}
    {CC CTL VSS CC CTL VSS CC CTL VSS CC CTL VSS CC CTL VSS CC CTL VSS}
    {CC CTL VSS CC CTL VSS CC CTL VSS CC CTL VSS CC CTL VSS CC CTL VSS}
    {CC CTL VSS CC CTL VSS CC CTL VSS CC CTL VSS}
}
set mim_lanes {}
set floor [expr {[dict get $lanes_4 REF] + 0.8}]
set count [dict create]
foreach row $units {
    set nets {}
    foreach {name top bottom} $row {
        foreach net [list $top $bottom] {if {$net ni $nets} {lappend nets $net}}
    }
    set lanes [channel $floor $nets]
    lappend mim_lanes $lanes
    set cap_y [expr {$floor + 0.8 * [llength $nets] + 1.7 + 15}]
    set cap_x 16
    foreach {name top bottom} $row {
        dict incr count $name
        mim X$name[dict get $count $name] $cap_x $cap_y [expr {$name eq "CS" ? $MIM_CS : $MIM}] $top $bottom $lanes
        set cap_x [expr {$cap_x + 33.2}]
    }
    set right_end [expr {max($right_end, $cap_x - 16)}]
    set floor [expr {$cap_y + 15 + 1.56}]
}

# trunks
set channels [list $lanes_1 $lanes_2 $lanes_3 $lanes_4 {*}$mim_lanes]
set x [expr {$right_end + 1.0}]
foreach net {VDD VSS RFIN OUT1 X G VCASP VBP O1 SEN CTL REF P1 P1R VBPF S1 SP SD F} {
    trunk $net $x $channels
    set x [expr {$x + 0.8}]
}
set edge [expr {$x + 0.8}]
foreach net {VCAS VNREF} {land $net [dict get $lanes_1 $net] $edge}
land VB [dict get $lanes_4 VB] $edge
draw_tracks

# ports, in the schematic's order
trunk_pin VDD
trunk_pin VSS
trunk_pin RFIN
trunk_pin OUT1
edge_pin VB $lanes_4 $edge
edge_pin VCAS $lanes_1 $edge
edge_pin VNREF $lanes_1 $edge

finish lna_core
quit -noprompt
