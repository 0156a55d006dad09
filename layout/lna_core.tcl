source [file join [file dirname [info script]] common.tcl]
start lna_core

# sizes, as in the schematic
set M1 {W 640 L 0.18 nf 160}
set M2 {W 480 L 0.15 nf 64}
set MKQ {W 2 L 4 nf 1}
set MT {W 8 L 1 nf 4}
set MI {W 32 L 2 nf 8}
set MB1 {W 1200 L 0.35 nf 150}
set MB2 {W 1600 L 0.35 nf 400}
set MP1 {W 30 L 0.35 nf 3}
set MP2 {W 40 L 0.35 nf 4}
set MQ {W 1 L 4 nf 1}
set MD {W 40 L 0.5 nf 8}
set ML {W 16 L 2 nf 4}
set MCD {W 120 L 8 nf 4}
set RL {L 2.4}
set RF {L 5.0}
set RSB {L 1.2}
set RCD {L 0.6}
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
set mim sky130_fd_pr__cap_mim_m3_1

# Floor plan. The current path is one stack on the right, bottom up: the VSS
# bus, M1, the X sheet, MB2 and M2, the P1 sheet, MB1, the S1 sheet, the RSB
# units and RL, the VDD bus. M1's right-hand end and RL's are the cell's edge.
# CIN and CF lie under the VSS bus, their bottom plates one metal 3 sheet (G)
# that reaches M1's lower gate row under the bus on metal 2. The decoupling
# sits left of the stack between the same two buses. The servo, the bleed
# mirror and the other capacitors fill the rows under the decoupling, with
# channels above the rows and trunks between them and CIN.

set edge 168.33
set y_cascode 9.0
set y_bleed 22.0
set y_load 34.5
set bus_low -12.5
set bus_high -4.5
set top 80.0
set trunk_right -11.4
set left_end -26.4

# The supplies of the servo and the bleed mirror run on 2 um trunks, so
# that RSP's top and the divider's ends sit at the bus potential.
set trunk_nets {SD SP REF CTL SEN O1 VBP VBPF VCASP OUT1}
set trunk_x [dict create VDD [expr {$trunk_right - 11.6}] VSS [expr {$trunk_right - 9.0}]]
set x [expr {$trunk_right - 0.8 * ([llength $trunk_nets] - 1)}]
foreach net $trunk_nets {
    dict set trunk_x $net $x
    set x [expr {$x + 0.8}]
}

# tracks from the stack to the trunks, as extra channels
set stack_lanes [list \
    [dict create VSS [expr {($bus_low + $bus_high) / 2}]] \
    [dict create VCASP [expr {$y_cascode + 6}] VCAS [expr {$y_cascode + 7}] VSS [expr {$y_cascode + 8}]] \
    [dict create OUT1 [expr {$y_cascode + 11}] VSS [expr {$bus_low - 22.0}]] \
    [dict create VBPF [expr {$y_bleed + 6.5}] VDD [expr {$y_bleed + 7.5}]] \
    [dict create VSS $y_load] \
    [dict create VDD [expr {$top - 4}]]]

proc lane {net} {
    global stack_lanes
    foreach lanes $stack_lanes {
        if {[dict exists $lanes $net]} {lappend ys [dict get $lanes $net]}
    }
    return $ys
}

# M1 between dummies, its upper gate row at 1.275 um, every finger combed
set m1_fingers [expr {[dict get $M1 nf] + 4}]
set x_m1 [snapped [expr {$edge - 0.57 - $m1_fingers * 0.48 / 2}] 0.01]
matched XM1 $nfet $x_m1 -1.0 $M1
set m1 [dict get $parts XM1 geometry]
comb $m1
set m1_columns [dict get $m1 columns]
set m1_top [dict get $m1 top]
set m1_bottom [dict get $m1 bottom]
set m1_left [expr {$x_m1 - $m1_fingers * 0.48 / 2 - 0.57}]
set m1_gate_left [expr {$m1_left - 0.75}]
set m1_gate_right [expr {[lindex $m1_columns end] - 0.24 + 0.11}]

# Gate rows 0.8 um wide on metal 1, the lower one with metal 2 over it. The
# upper one keeps off metal 2 beside the drain strap, whose coupling to G is
# multiplied by the gain to X.
foreach row [list $m1_top $m1_bottom] sign {1 -1} {
    rect m1 $m1_gate_left [expr {$row - $sign * 0.115}] $m1_gate_right [expr {$row + $sign * 0.685}]
}
via via1 [expr {$m1_gate_left + 0.06}] [expr {$m1_bottom - 0.625}] [expr {$m1_gate_right - 0.06}] [expr {$m1_bottom + 0.055}]

# drains and sources up to metal 3
via via2 [lindex $m1_columns 0] -0.74 [lindex $m1_columns end-1] 0.7
via via2 [expr {$m1_left + 0.5}] -2.80 [expr {$edge - 0.5}] -1.26

# Gate links: a metal 4 strap across the fingers every 10 um joins the two
# gate rows, in the gaps between the metal 3 strips.
set links {}
for {set x [expr {$m1_gate_left + 2.0}]} {$x < $m1_gate_right - 1.0} {set x [expr {$x + 10}]} {
    lappend links $x
}
lappend links [expr {$m1_gate_right - 1.1}]
foreach x $links {
    via via1 [expr {$x - 1.0}] 1.22 [expr {$x + 1.0}] 1.9
    foreach low {1.24 -3.88} {
        via via2 [expr {$x - 1.0}] $low [expr {$x + 1.0}] [expr {$low + 0.64}]
        via via3 [expr {$x - 0.94}] [expr {$low + 0.02}] [expr {$x + 0.94}] [expr {$low + 0.62}]
    }
    rect m4 [expr {$x - 1.0}] -3.92 [expr {$x + 1.0}] 1.92
}

# The sheets cross the gate rows in 3 um strips between the links, which
# carry the current with little metal over G.
proc strips {links y1 y2} {
    for {set k 0} {$k < [llength $links] - 1} {incr k} {
        set left [lindex $links $k]
        set right [lindex $links [expr {$k + 1}]]
        if {$right - $left < 6} continue
        set x [expr {($left + $right) / 2}]
        rect m3 [expr {$x - 1.5}] $y1 [expr {$x + 1.5}] $y2
    }
}

# VSS bus, with the source sheet of M1 and the VSS port under it
rect m3 $m1_left -2.76 $edge -2.22
strips $links -4.36 -2.76
rect m3 0 $bus_low $edge -4.36
foreach {left right} [list 0 $edge $left_end 0] {
    rect m4 $left $bus_low $right $bus_high
    rect m5 $left [expr {$bus_low + 0.4}] $right $bus_high
    via via4 [expr {$left + 0.6}] [expr {$bus_low + 1.0}] [expr {$right - 0.6}] [expr {$bus_high - 0.6}]
}
via via3 0.3 [expr {$bus_low + 0.3}] [expr {$edge - 0.3}] [expr {$bus_high - 0.3}]

# A tap stripe under M1's guard ring, on the bus at every link, holds the
# body of every finger at VSS. The ring alone reaches metal only at its
# right-hand end, through some kohm of local interconnect.
tap_stripe [expr {$m1_left + 0.3}] [expr {$edge - 0.3}] -4.765
foreach x $links {
    via via1 [expr {$x - 1.5}] -4.81 [expr {$x + 1.5}] -4.55
    via via2 [expr {$x - 1.5}] -4.81 [expr {$x + 1.5}] -4.55
}

# A second stripe over the upper gate row holds the upper half of every
# finger's body. The drain junctions couple X, which swings more than G,
# into the body, where gmb takes back part of the gain and the stripe's
# own resistance adds noise. So the stripe goes down to the bus on metal 5
# beside every link, past the X strips, as well as to the ring's
# right-hand side.
set stripe [expr {$m1_top + 0.89}]
tap_stripe [expr {$m1_left + 0.3}] [expr {$edge - 0.3}] $stripe
rect m1 [expr {$edge - 0.4}] [expr {$stripe - 0.06}] [expr {$edge + 0.115}] [expr {$stripe + 0.23}]
rect m1 [expr {$edge - 0.115}] 0.8 [expr {$edge + 0.115}] [expr {$stripe + 0.23}]
set x_sheet_foot [expr {$stripe + 1.75}]

# The stripe's body current noise reaches every finger through gmb, so its
# metal 1 is widened up to MB2's ring and it goes down to the bus twice in
# every gap between links.
rect m1 [expr {$m1_left + 0.24}] [expr {$stripe - 0.06}] [expr {$edge - 0.24}] [expr {$stripe + 0.85}]
for {set k 0} {$k < [llength $links] - 1} {incr k} {
    set gap [expr {[lindex $links [expr {$k + 1}]] - [lindex $links $k]}]
    if {$gap < 6} continue
    set ties [expr {$gap < 9.8 ? {2.25} : {2.25 7.75}}]
    foreach offset $ties {
        set x [expr {[lindex $links $k] + $offset}]
        via via1 [expr {$x - 0.5}] [expr {$stripe + 0.005}] [expr {$x + 0.5}] [expr {$stripe + 0.73}]
        rect m2 [expr {$x - 0.56}] [expr {$stripe - 0.055}] [expr {$x + 0.56}] [expr {$stripe + 1.35}]
        stack m2 m5 [expr {$x - 0.45}] [expr {$stripe + 0.48}] [expr {$x + 0.45}] [expr {$stripe + 1.28}]
        rect m5 [expr {$x - 0.8}] $bus_high [expr {$x + 0.8}] [expr {$stripe + 1.59}]
    }
}

# Gate feed from the CIN plates: metal 2 strips under the bus at every
# other gap between links, on via 2 arrays at both ends.
set crossing_low [expr {$bus_low - 1.26}]
for {set k 0} {$k < [llength $links] - 1} {incr k 2} {
    set x [expr {([lindex $links $k] + [lindex $links [expr {$k + 1}]]) / 2}]
    rect m2 [expr {$x - 1.4}] $crossing_low [expr {$x + 1.4}] -3.5
    via via2 [expr {$x - 1.34}] [expr {$bus_low - 1.2}] [expr {$x + 1.34}] [expr {$bus_low - 0.5}]
}

# MB2 and M2
# MB2 is drawn as two rows of 4 um fingers, which share the middle side of
# their guard rings, and every ring is tied on three sides. X couples into
# MB2's n-well through the drain junctions, and the well's resistance to P1
# then takes gain and adds noise, so no finger's well lies more than 2.8 um
# from a tied side. Both rows have their drains below their sources. The
# lower row's sources rise on islands to a metal 4 plate that comes down on
# the P1 sheet over the upper row, and the X sheet reaches the upper row's
# drains through the gaps between the islands.
set x_mb2 67.0
set half_mb2 [dict replace $MB2 W [expr {[dict get $MB2 W] / 2}] nf [expr {[dict get $MB2 nf] / 2}]]
set mb2_ring [dict get [mos_geometry $plvt 0 0 $half_mb2] ring_y]
set mb2_rows {}
foreach suffix {A B} y [list [expr {$y_cascode - $mb2_ring}] [expr {$y_cascode + $mb2_ring}]] {
    set geometry [mos XMB2$suffix $plvt $x_mb2 $y $half_mb2 viagr 100]
    set wires [wire_mos $geometry {} {} 1 0.22]
    ring_to_source $geometry $wires
    set ring_x [dict get $geometry ring_x]
    foreach side [list [expr {$y - [dict get $geometry ring_y]}] [expr {$y + [dict get $geometry ring_y]}]] {
        ring_side [expr {$x_mb2 - $ring_x + 0.4}] [expr {$x_mb2 + $ring_x - 0.4}] $side
    }
    ring_corners $geometry
    lappend mb2_rows $geometry $wires
}
lassign $mb2_rows mb2a mb2a_wires mb2b mb2b_wires
set ring_right [expr {$x_mb2 + [dict get $mb2a ring_x]}]
rect m1 [expr {$ring_right - 0.13}] [expr {$y_cascode - 0.3}] [expr {$ring_right + 0.13}] [expr {$y_cascode + 0.3}]
lassign [strap_up $mb2a $mb2a_wires drain] x_sheet_left
strap_up $mb2b $mb2b_wires drain
lassign [strap_up $mb2b $mb2b_wires source] - p1_right
hook $mb2b $mb2b_wires gate VCASP [lane VCASP]
lassign [dict get $mb2a_wires gate] connector_left connector_right
rect m1 $connector_left [expr {[dict get $mb2a top] + 0.1}] $connector_right [expr {[dict get $mb2b bottom] - 0.1}]

lassign [dict get $mb2a_wires source] low high
set x_sheet_top [expr {$low - 0.28}]
set upper_drain [lindex [dict get $mb2b_wires drain] 0]
set last [expr {[lindex [dict get $mb2a columns] end] - 0.2}]
for {set x [expr {[lindex [dict get $mb2a columns] 0] + 0.2}]} {$x + 2.0 <= $last} {set x [expr {$x + 3.72}]} {
    via via2 $x [expr {$low + 0.08}] [expr {$x + 2.0}] [expr {$high - 0.08}]
    via via3 $x [expr {$low + 0.08}] [expr {$x + 2.0}] [expr {$high - 0.08}]
    if {$x + 3.36 <= $last + 0.06} {
        rect m3 [expr {$x + 2.36}] [expr {$x_sheet_top - 0.1}] [expr {$x + 3.36}] [expr {$upper_drain + 0.1}]
    }
}
lassign [dict get $mb2b_wires source] low high
rect m4 $x_sheet_left [expr {[lindex [dict get $mb2a_wires source] 0] + 0.02}] $p1_right [expr {$high + 0.3}]
via via3 [expr {$x_sheet_left + 0.06}] [expr {$low + 0.08}] [expr {$p1_right - 0.06}] [expr {$high - 0.08}]

set x_m2 152.0
set m2 [mos XM2 $nfet $x_m2 $y_cascode $M2 viagr 100]
set m2_wires [wire_mos $m2]
# M2's gate noise reaches OUT1 through the capacitance at X, so its 7.5 um
# fingers are combed like M1's
comb $m2
lassign [strap_up $m2 $m2_wires source] - x_sheet_right
lassign [strap_up $m2 $m2_wires drain] out1_left out1_right
hook $m2 $m2_wires gate VCAS [lane VCAS]
hook $m2 $m2_wires body VSS [expr {$y_cascode + 8}]

# X sheet
rect m3 [expr {[lindex $m1_columns 0] - 0.06}] 0.22 [expr {[lindex $m1_columns end-1] + 0.06}] 0.76
strips $links 0.76 $x_sheet_foot
rect m3 $x_sheet_left $x_sheet_foot $x_sheet_right $x_sheet_top
rect m3 [expr {$p1_right + 0.3}] $x_sheet_foot $x_sheet_right [expr {$y_cascode - 0.22}]

# MB1, P1 sheet and S1 sheet
set x_mb1 51.0
set mb1 [mos XMB1 $plvt $x_mb1 $y_bleed $MB1 viagr 100]
set mb1_wires [wire_mos $mb1 {} {} 1]
strap_up $mb1 $mb1_wires drain
lassign [strap_up $mb1 $mb1_wires source] - s1_right
hook $mb1 $mb1_wires gate VBPF [lane VBPF]
hook $mb1 $mb1_wires body VDD [expr {$y_bleed + 7.5}]
rect m3 $x_sheet_left [expr {[lindex [dict get $mb2b_wires drain] 1] + 0.38}] $p1_right [expr {$y_bleed - 0.22}]

# RSB units and RL, tops on the VDD bus
set rsb_ends {}
for {set unit 1} {$unit <= 10} {incr unit} {
    set resistor [resistor XRSB$unit $wide [expr {10.0 + 8.86 * ($unit - 1)}] $y_load $RSB viagr 100]
    end_up $resistor top
    lassign [end_up $resistor bottom] - s1_top
    set ring [expr {10.0 + 8.86 * ($unit - 1) + [dict get $resistor ring_x]}]
    ring_tap $ring $y_load
    land VSS $y_load $ring
}
rect m3 $x_sheet_left [expr {$y_bleed + 0.22}] $s1_right $s1_top

set rl1 [resistor XRL1 $wide 155.9 $y_load $RL viagr 100]
set rl2 [resistor XRL2 $wide 164.8 $y_load $RL viagl 100]
foreach resistor [list $rl1 $rl2] {
    end_up $resistor top
    lassign [end_up $resistor bottom] - out1_top
}
ring_tap [expr {155.9 + [dict get $rl1 ring_x]}] $y_load
ring_tap [expr {164.8 - [dict get $rl2 ring_x]}] $y_load
land VSS $y_load [expr {164.8 - [dict get $rl2 ring_x]}]

# OUT1 over M2's drains and up to RL
rect m3 $out1_left [expr {$y_cascode + 0.22}] $out1_right [expr {$y_cascode + 5.5}]
rect m3 153.0 [expr {$y_cascode + 0.22}] $out1_right $out1_top

# OUT1 to RF on metal 5 over the stack and down on metal 3 past the bus
set y_out1 [lane OUT1]
set x_rf -4.5
set rf [resistor XRF $wide $x_rf [expr {$bus_low - 7.2}] $RF viagr 100]
lassign [end_up $rf top] - rf_top
stack m3 m5 155.0 [expr {$y_out1 - 1.2}] 165.0 [expr {$y_out1 + 1.2}]
stack m3 m5 [expr {$x_rf - 0.7}] [expr {$y_out1 - 1.2}] [expr {$x_rf + 0.7}] [expr {$y_out1 + 1.2}]
rect m5 [expr {$x_rf - 1.0}] [expr {$y_out1 - 1.5}] 165.31 [expr {$y_out1 + 1.5}]
rect m3 [expr {$x_rf - 1.0}] [expr {$rf_top - 1.0}] [expr {$x_rf + 1.0}] [expr {$y_out1 + 1.26}]
land OUT1 $y_out1 $x_rf

# Bleed filter capacitors under the VDD bus, beside the gates that they
# hold: CBF on MB1's gate and the two CCASP units on MB2's. Each top plate
# is the bus itself, and each bottom plate reaches its gate on a wide metal
# 3 column left of the rows, so that no wiring lies between a capacitor and
# its gate. The bus's metal 4 is notched over each unit's own metal 4 strip
# on the bottom plate.
set y_filter [expr {$y_load + 22.7}]
set filter_x {}
foreach k {0 1 2} {lappend filter_x [expr {18.93 + 33.4 * $k}]}
foreach name {CBF1 CCASP1 CCASP2} x $filter_x {
    device X$name $mim $x $y_filter w 30 l 30
}
set plate_top [expr {$y_filter + 15.2}]
set plate_right [expr {[lindex $filter_x end] + 15.93}]
set gate_row [expr {[dict get $mb1 top] + 0.2}]
rect m3 0.0 $gate_row 1.8 [expr {$y_filter + 5.0}]
rect m3 1.8 $gate_row 2.25 [expr {$gate_row + 2.5}]
rect m3 1.8 [expr {$y_filter - 5.0}] 3.1 [expr {$y_filter + 5.0}]
set gate_row [expr {[dict get $mb2b top] - 0.15}]
set strip [expr {$plate_top + 1.4}]
rect m3 -2.6 $gate_row -0.4 [expr {$strip + 1.6}]
rect m3 -0.4 $gate_row 2.25 [expr {$gate_row + 1.0}]
rect m3 -2.6 $strip $plate_right [expr {$strip + 1.6}]
foreach x [lrange $filter_x 1 end] {
    rect m3 [expr {$x - 12.0}] [expr {$plate_top - 1.0}] [expr {$x + 12.0}] $strip
}

# VDD bus over the stack and across the trunks, kept off the capacitors'
# bottom plates on metal 3
set band_low [expr {$y_filter - 15.7}]
set band_high [expr {$y_filter + 15.7}]
set vdd_low [expr {$y_load + 4.3}]
rect m3 $x_sheet_left [expr {$y_load + 0.76}] $edge [expr {$y_filter - 16.7}]
rect m3 [expr {$plate_right + 1.54}] [expr {$y_filter - 16.7}] $edge $top
rect m4 0 $vdd_low $edge $top
rect m5 0 $vdd_low $edge $top
via via3 3.5 [expr {$y_load + 4.6}] [expr {$edge - 0.3}] [expr {$y_filter - 16.9}]
via via3 [expr {$plate_right + 1.84}] [expr {$y_filter - 16.1}] [expr {$edge - 0.3}] [expr {$top - 0.3}]
via via4 0.6 [expr {$y_load + 4.9}] [expr {$edge - 0.6}] [expr {$band_low - 1.2}]
via via4 0.6 [expr {$band_high + 1.2}] [expr {$edge - 0.6}] [expr {$top - 0.6}]
set left 0.6
foreach x $filter_x {
    via via4 $left [expr {$band_low - 0.2}] [expr {$x + 13.5}] [expr {$band_high + 0.2}]
    set left [expr {$x + 16.95}]
}
via via4 $left [expr {$band_low - 0.2}] [expr {$edge - 0.6}] [expr {$band_high + 0.2}]
foreach x $filter_x {
    box values [snapped [expr {$x + 14.075}]]um [snapped $band_low]um [snapped [expr {$x + 16.45}]]um [snapped $band_high]um
    erase m4
}
rect m4 [expr {$left_end + 0.6}] $vdd_low 0 $top
rect m5 [expr {$left_end + 0.6}] $vdd_low 0 $top

# Decoupling: two rows of MCD under forty RCD units. Each MCD is drawn as
# two halves of two fingers in their own guard rings, because the middle
# diffusion of four 30 um fingers lies 15.7 um from any tap (LU.2).
set y_mcd {14.3 50.3}
set y_rcd 70.5
set decap_left [expr {$left_end - 378.0}]
set half_mcd [dict replace $MCD W [expr {[dict get $MCD W] / 2}] nf [expr {[dict get $MCD nf] / 2}]]
set count 0
foreach y $y_mcd {
    for {set k 0} {$k < 20} {incr k} {
        set x [expr {$left_end - 9.8 - 18.8 * $k}]
        set name XMCD[expr {$count / 2 + 1}][expr {$count % 2 ? "B" : "A"}]
        incr count
        set geometry [mos $name $nfet $x $y $half_mcd]
        set ring [expr {$x + [dict get $geometry ring_x]}]
        set wires [wire_mos $geometry {} [expr {$ring + 0.19}]]
        ring_to_source $geometry $wires
        lassign [dict get $geometry columns] first
        set last [lindex [dict get $geometry columns] end]
        foreach span [list [list [expr {$y + 0.28}] [expr {$y + 14.5}]] [list [expr {$y - 14.5}] [expr {$y - 0.28}]]] {
            lassign $span low high
            via via2 [expr {$first + 0.1}] $low [expr {$last - 0.1}] $high
            via via3 [expr {$first + 0.2}] [expr {$low + 0.1}] [expr {$last - 0.2}] [expr {$high - 0.1}]
        }
        set connector [expr {[lindex [dict get $wires gate] 0] + 0.15}]
        set y_via [expr {[dict get $geometry top] + 0.2}]
        cut via1 $connector $y_via
        cut via2 $connector $y_via
    }
}
foreach {low high} [list [expr {[lindex $y_mcd 0] + 15.2}] [expr {[lindex $y_mcd 1] - 15.2}] \
        [expr {[lindex $y_mcd 1] + 15.2}] [expr {$y_rcd - 0.74}]] {
    rect m3 $decap_left $low $left_end $high
}
rect m3 $decap_left [expr {[lindex $y_mcd 0] + 15.2}] [expr {$decap_left + 2.0}] [expr {$y_rcd - 0.74}]
rect m4 $decap_left $bus_low $left_end [expr {$y_rcd + 0.4}]

for {set unit 1} {$unit <= 40} {incr unit} {
    set x [expr {$decap_left + 4.4 + 8.86 * ($unit - 1)}]
    set resistor [resistor XRCD$unit $wide $x $y_rcd $RCD viagr 100]
    end_up $resistor top 0.28
    end_up $resistor bottom 0.28
    ring_tap [expr {$x + [dict get $resistor ring_x]}] $y_rcd
}
rect m3 $decap_left [expr {$y_rcd + 0.74}] $left_end $top
rect m4 $decap_left [expr {$y_rcd + 3.5}] 0 $top
rect m5 $decap_left [expr {$y_rcd + 3.5}] 0 $top
via via3 [expr {$decap_left + 0.3}] [expr {$y_rcd + 3.8}] [expr {$left_end - 0.3}] [expr {$top - 0.3}]
via via4 [expr {$decap_left + 0.6}] [expr {$y_rcd + 4.1}] [expr {$left_end - 0.6}] [expr {$top - 0.6}]
rect m3 $decap_left $bus_low $left_end $bus_high
via via3 [expr {$decap_left + 0.3}] [expr {$bus_low + 0.3}] [expr {$left_end - 0.3}] [expr {$bus_high - 0.3}]
land VSS $y_load [expr {$left_end - 0.4}]

# CIN and CF: five columns of eight units, CF in the first column and the
# upper half of the second, over one bottom-plate sheet
set cin_x {}
for {set c 0} {$c < 5} {incr c} {lappend cin_x [expr {$edge - 15.93 - 33.4 * (4 - $c)}]}
set cin_y {}
for {set r 0} {$r < 8} {incr r} {lappend cin_y [expr {$bus_low - 16.6 - 31.8 * $r}]}
set count [dict create]
foreach x $cin_x c {0 1 2 3 4} {
    foreach y $cin_y r {0 1 2 3 4 5 6 7} {
        set name [expr {$c == 0 || ($c == 1 && $r < 4) ? "CF" : "CIN"}]
        device X$name[dict incr count $name] $mim $x $y w 30 l 30
        via via4 [expr {$x - 15.03}] [expr {$y - 14.3}] [expr {$x + 13.57}] [expr {$y + 14.3}]
    }
}
proc capm {axis index edge} {
    global cin_x cin_y
    if {$axis eq "x"} {
        set x [lindex $cin_x $index]
        return [expr {$edge eq "low" ? $x - 15.73 : $x + 14.27}]
    }
    set y [lindex $cin_y $index]
    return [expr {$edge eq "low" ? $y - 15.0 : $y + 15.0}]
}
set cin_bottom [expr {[capm y 7 low] - 0.2}]
rect m3 [expr {[lindex $cin_x 0] - 15.93}] [expr {[capm y 0 high] + 0.2}] $edge [expr {$bus_low - 0.44}]
foreach x $cin_x c {0 1 2 3 4} {
    foreach y $cin_y r {0 1 2 3 4 5 6 7} {
        if {$c < 4} {rect m3 [expr {$x + 15.9}] [expr {$y - 4}] [expr {$x + 33.4 - 15.9}] [expr {$y + 4}]}
        if {$r < 7} {rect m3 [expr {$x - 4.73}] [expr {$y - 31.8 + 15.1}] [expr {$x + 3.27}] [expr {$y - 15.1}]}
    }
}
rect m5 [capm x 0 low] [capm y 3 low] [capm x 1 high] [capm y 0 high]
rect m5 [capm x 0 low] [capm y 7 low] [capm x 0 high] [capm y 0 high]
rect m5 [capm x 1 low] [capm y 7 low] [capm x 4 high] [capm y 4 high]
rect m5 [capm x 2 low] [capm y 7 low] [capm x 4 high] [capm y 0 high]

# RF's lower end on the CF plates, RB between G and the VB port
lassign [end_up $rf bottom] rf_low rf_high
via via3 [expr {$x_rf - 2.6}] [expr {$rf_low + 0.1}] [expr {$x_rf + 2.6}] [expr {$rf_high - 0.1}]
rect m4 [expr {$x_rf - 2.66}] $rf_low [expr {[lindex $cin_x 0] - 14.5}] $rf_high
set rf_ring [expr {$x_rf + [dict get $rf ring_x]}]
ring_tap $rf_ring [expr {$bus_low - 7.2}]
rect m4 [expr {$rf_ring - 0.22}] [expr {$bus_low - 7.4}] [expr {$rf_ring + 0.22}] [expr {$bus_low + 0.5}]

set y_rb [expr {$bus_low - 22.0}]
set rb [resistor XRB $narrow $x_rf $y_rb $RB viagl 100]
lassign [end_up $rb top] rb_low rb_high
via via3 [expr {$x_rf - 0.5}] [expr {$rb_low + 0.1}] [expr {$x_rf + 0.5}] [expr {$rb_high - 0.1}]
rect m4 [expr {$x_rf - 0.56}] $rb_low 1.5 $rb_high
rect m3 0.4 [expr {$rb_low - 0.5}] [expr {[lindex $cin_x 0] - 15.0}] [expr {$rb_high + 0.5}]
via via3 0.6 $rb_low 1.2 $rb_high
set vb_end [end_up $rb bottom]
set rb_ring [expr {$x_rf - [dict get $rb ring_x]}]
ring_tap $rb_ring $y_rb
land VSS $y_rb $rb_ring

# servo, bleed mirror and the other capacitors, bottom up from the cell's foot
proc columns_at {name indices} {
    global parts
    set columns [dict get $parts $name geometry columns]
    return [lmap k $indices {lindex $columns $k}]
}

set row_left [expr {$decap_left + 1.0}]
set floor [expr {$cin_bottom + 2.0}]

set tallest [dict get [mos_geometry $nlvt 0 0 $MI] ring_y]
set row_y [expr {$floor + $tallest}]
set lanes_1 [channel [expr {$row_y + $tallest + 1.4}] {VSS VCASP VNREF VBP SD TL O1 SEN CTL REF}]
set cursor $row_left
foreach {name model size drain gate source} [list \
        XMKQ $nfet $MKQ VCASP VNREF VSS XMD $nfet $MD VBP CTL SD XMT $nfet $MT TL VNREF VSS \
        XMI1 $nlvt $MI O1 REF TL XMI2 $nlvt $MI CTL SEN TL] {
    place $name $model $size viagr 100
    tie $name drain $drain $lanes_1
    tie $name gate $gate $lanes_1
    tie $name source $source $lanes_1
    tie $name body VSS $lanes_1
}

set tallest [dict get [mos_geometry $plvt 0 0 $MP2] ring_y]
set row_y [expr {[dict get $lanes_1 REF] + $tallest + 1.5}]
set lanes_2 [channel [expr {$row_y + $tallest + 1.4}] {VDD P1R VBP VCASP SP O1 CTL}]
set cursor $row_left
foreach {name model size drain gate source body} [list \
        XMP2 $plvt $MP2 VBP VCASP P1R P1R XMP1 $plvt $MP1 P1R VBP SP VDD XMQ $plvt $MQ VCASP VCASP SP SP \
        XML1 $pfet $ML O1 O1 VDD VDD XML2 $pfet $ML CTL O1 VDD VDD] {
    place $name $model $size viagr 100
    tie $name drain $drain $lanes_2
    tie $name gate $gate $lanes_2
    tie $name source $source $lanes_2
    tie $name body $body $lanes_2
}

set tallest [dict get [res_geometry $narrow 0 0 [dict get $RS2 L]] ring_y]
set row_y [expr {[dict get $lanes_2 CTL] + $tallest + 1.5}]
set lanes_3 [channel [expr {$row_y + $tallest + 1.4}] {OUT1 VDD VSS SP VBPF VBP SD SEN REF}]
set cursor $row_left
foreach {name model size top bottom} [list XRSP $wide $RSP SP VDD XRBF $narrow $RBF VBPF VBP XRDG $narrow $RDG SD VSS \
        XRS1 $narrow $RS1 SEN OUT1 XRR1 $narrow $RR1 REF VDD XRS2 $narrow $RS2 VSS SEN \
        XRR2 $narrow $RR2 VSS REF] {
    set resistor [place_resistor $name $model $size viagr 100]
    set offset [expr {$model eq $wide ? 1.5 : 0.4}]
    tie_resistor $resistor top $top $lanes_3 -$offset
    tie_resistor $resistor bottom $bottom $lanes_3 $offset
    tie_resistor $resistor body VSS $lanes_3
}

set units {
    {CS SEN VSS CC CTL VSS CC CTL VSS CC CTL VSS CC CTL VSS CC CTL VSS CC CTL VSS CC CTL VSS CC CTL VSS CC CTL VSS}
    {CC CTL VSS CC CTL VSS CC CTL VSS CC CTL VSS CC CTL VSS CC CTL VSS CC CTL VSS CC CTL VSS CC CTL VSS CC CTL VSS}
    {CC CTL VSS}
}
set mim_lanes {}
set floor [expr {[dict get $lanes_3 REF] + 0.8}]
set count [dict create]
foreach row $units {
    set nets {}
    foreach {name top bottom} $row {
        foreach net [list $top $bottom] {if {$net ni $nets} {lappend nets $net}}
    }
    set lanes [channel $floor $nets]
    lappend mim_lanes $lanes
    set cap_y [expr {$floor + 0.8 * [llength $nets] + 1.7 + 15}]
    set cap_x [expr {$row_left + 16}]
    foreach {name top bottom} $row {
        dict incr count $name
        mim X$name[dict get $count $name] $cap_x $cap_y [expr {$name eq "CS" ? $MIM_CS : $MIM}] $top $bottom $lanes
        set cap_x [expr {$cap_x + 33.2}]
    }
    set floor [expr {$cap_y + 15 + 1.56}]
}
puts [format "rows end at %.2f under the bus at %.2f" $floor $bus_low]

# trunks and ports, in the schematic's order
set channels [list $lanes_1 $lanes_2 $lanes_3 {*}$mim_lanes {*}$stack_lanes]
foreach net [list VDD VSS {*}$trunk_nets] {
    trunk $net [dict get $trunk_x $net] $channels
}
foreach net {VDD VSS} {
    lassign [dict get $trunks $net] x low high
    rect m3 [expr {$x - 1.0}] [expr {$low - 0.2}] [expr {$x + 1.0}] [expr {$high + 0.2}]
}
foreach y [list [lane VDD] [lane VSS]] net {VDD VSS} {
    foreach at $y {
        via via3 [expr {[dict get $trunk_x $net] - 0.9}] [expr {$at - 0.5}] [expr {[dict get $trunk_x $net] + 0.9}] [expr {$at + 0.5}]
    }
}
set pin_x [expr {$row_left - 0.6}]
land VNREF [dict get $lanes_1 VNREF] $pin_x
land VCAS [lane VCAS] -0.6
draw_tracks

pin VDD m5 120 50 130 60
pin VSS m5 [expr {$x_m1 - 5}] [expr {$bus_low + 1.0}] [expr {$x_m1 + 5}] [expr {$bus_high - 0.6}]
pin RFIN m5 80 [expr {[capm y 7 low] + 1.0}] 90 [expr {[capm y 7 low] + 6.0}]
pin OUT1 m3 157 [expr {$y_cascode + 6}] 163 [expr {$y_cascode + 9}]
pin VB m3 [expr {$x_rf - 0.5}] [lindex $vb_end 0] [expr {$x_rf + 0.5}] [lindex $vb_end 1]
pin VCAS m4 -0.82 [expr {[lane VCAS] - 0.22}] -0.38 [expr {[lane VCAS] + 0.22}]
edge_pin VNREF $lanes_1 $pin_x

finish lna_core
quit -noprompt
