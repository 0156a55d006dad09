source [file join [file dirname [info script]] common.tcl]
start gm_replica

# sizes, as in the schematic
set MLA {W 160 L 0.18 nf 40}
set MCA {W 192 L 0.15 nf 24}
set MRRC {W 80 L 0.15 nf 8}
set MRR {W 64 L 0.18 nf 16}
set SWITCH {W 1 L 0.15 nf 1}
set MIN {W 0.5 L 0.15 nf 1}
set SINK {W 8 L 8 nf 1}
set FOOT {W 4 L 0.15 nf 1}
set MKP {W 80 L 2 nf 8}
set LOAD {L 2.4}
set RD {L 14}
set RK {L 17.5}
set MIM {W 10 L 10}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set wide sky130_fd_pr__res_high_po_5p73
set narrow sky130_fd_pr__res_high_po_1p41

# Floor plan: the two legs on one diffusion between dummies over a VSS bus,
# each cascode above its own leg and each load pair above its cascode, under
# a VDD bus. Leg B, its cascode and its loads are leg A's drawn again one
# leg to the right, and both buses have their ports on the axis between
# them, so both legs see the same wiring. The replica's bias diode MRR stands
# right of the legs under its cascode MRRC. The small NMOS devices finish the
# first row under the first channel; the PMOS devices and the other resistors
# finish the second row. The two kickback capacitors lie over a third
# channel, and trunks on the right join the channels.

# heights of the rows and the first channel
set leg_shape [mos_geometry $nfet 0 0 $MLA]
set cascode_shape [mos_geometry $nfet 0 0 $MCA]
set bias_shape [mos_geometry $nfet 0 0 $MRRC]
set vss_bus [list [expr {-[dict get $leg_shape ring_y] - 5.6}] [expr {-[dict get $leg_shape ring_y] - 0.6}]]
set cascode_y [snapped [expr {[dict get $leg_shape ring_y] + 0.8 + [dict get $cascode_shape ring_y]}] 0.01]
set bias_y [expr {$cascode_y - [dict get $cascode_shape ring_y] + [dict get $bias_shape ring_y]}]
set lanes_a [channel [expr {$bias_y + [dict get $bias_shape ring_y] + 1.6}] \
    {VSS VCAS VGA VGB IREP ENB CAL_EN KD KS VNREF DS TS VRP DA DB}]

# legs, their sources on one metal 2 sheet down into the VSS bus
set row_y 0
set cursor 0
lassign [place_matched {XMLA XMLB} $nfet $MLA] legs_left legs_right
foreach leg {XMLA XMLB} {comb [dict get $parts $leg geometry]}
set axis [expr {($legs_left + $legs_right) / 2}]
set half [dict get [dict get $parts XMLA geometry] half]
set sheet_left [expr {$legs_left + 1.27}]
rect m2 $sheet_left [lindex $vss_bus 0] [expr {$legs_right - 0.71}] [expr {-$half + 0.05}]
foreach leg {A B} {tie XML$leg gate VG$leg $lanes_a}

# The bias diode's source strap runs on through its guard ring and down into
# the VSS bus, which is lengthened under it.
set bias [place XMRR $nfet $MRR viagr 100]
set bias_x [dict get $bias x]
set bias_ring [expr {$bias_x + [dict get $bias ring_x]}]
set bias_wires [dict get $parts XMRR wires]
set bias_left [expr {[lindex [dict get $bias columns] 0] - 0.2}]
rect m2 $bias_left [lindex $vss_bus 0] [expr {$bias_ring + 0.19}] [lindex [dict get $bias_wires source] 1]
column_via $bias_ring {*}[dict get $bias_wires source]
tie XMRR gate IREP $lanes_a
plate m2 m4 $sheet_left [lindex $vss_bus 0] [expr {$bias_ring + 0.19}] [lindex $vss_bus 1]

# Cascodes: each one's source strap meets its leg's drain strap on a metal 2
# sheet, and each drain strap runs up on another. The body rises from the
# guard ring's top right corner on a metal 3 strip that joins the VSS bus to
# the VSS track.
proc cascode {name x y size source_span} {
    global nfet lanes_a vss_bus
    set geometry [transistor $name $nfet $x $y $size viagr 100]
    set wires [dict get [set ::parts] $name wires]
    set columns [dict get $geometry columns]
    set left [expr {[lindex $columns 0] - 0.2}]
    set right [expr {[lindex $columns end] + 0.2}]
    set foot [expr {$y - [dict get $geometry ring_y] - 0.3}]
    lassign $source_span low_x high_x low_y
    rect m2 $low_x $low_y $high_x $foot
    rect m2 $left $foot $right [lindex [dict get $wires source] 1]
    tie $name gate VCAS $lanes_a

    set ring [expr {$x + [dict get $geometry ring_x]}]
    set corner [expr {$y + [dict get $geometry half] + 0.5}]
    cut via1 $ring $corner
    cut via2 $ring $corner
    set track [dict get $lanes_a VSS]
    rect m3 [expr {$ring - 0.22}] [expr {[lindex $vss_bus 1] - 0.5}] [expr {$ring + 0.22}] $track
    cut via3 $ring $track
    land VSS $track $ring
    return [list $left [expr {$right - 0.2}] [lindex [dict get $wires drain] 0]]
}

foreach leg {A B} {
    set geometry [dict get $parts XML$leg geometry]
    set drain [dict get [dict get $parts XML$leg wires] drain]
    set columns [dict get $geometry columns]
    set span [list [expr {[lindex $columns 0] - 0.2}] [expr {[lindex $columns end-1] + 0.2}] [lindex $drain 0]]
    set leg_x($leg) [dict get $geometry x]
    set up($leg) [cascode XMC$leg $leg_x($leg) $cascode_y $MCA $span]
}

# MRRC over MRR, its drain strap stacked up to the IREP port
set span [list $bias_left [expr {[lindex [dict get $bias columns] end] + 0.2}] [lindex [dict get $bias_wires drain] 0]]
lassign [cascode XMRRC $bias_x $bias_y $MRRC $span] irep_left irep_right irep_low
set irep_top [lindex [dict get [dict get $parts XMRRC wires] drain] 1]
set irep_right [expr {$irep_right - 0.3}]
plate m2 m4 $irep_left [expr {$irep_low + 0.1}] $irep_right [expr {$irep_top - 0.1}]
set track [dict get $lanes_a IREP]
rect m3 [expr {$bias_x - 0.22}] [expr {$irep_top - 0.5}] [expr {$bias_x + 0.22}] $track
cut via3 $bias_x $track
land IREP $track $bias_x

# rest of the NMOS row
set cursor [expr {$bias_ring + 1.2}]
foreach {name size drain gate source} [list \
        XMOFF $SWITCH IREP ENB VSS XMIN $MIN ENB CAL_EN VSS \
        XMKN $SINK KD VNREF KS XMKS $FOOT KS CAL_EN VSS XMDN $SINK VGB VNREF DS XMDS $FOOT DS CAL_EN VSS \
        XMTH $SINK VRP VNREF TS XMTS $FOOT TS CAL_EN VSS] {
    place $name $nfet $size viagr 100
    tie $name drain $drain $lanes_a
    tie $name gate $gate $lanes_a
    tie $name source $source $lanes_a
    tie $name body VSS $lanes_a
}
set right_end $cursor

# second row: the loads at its foot over their cascodes, then the PMOS devices and resistors
set tallest [dict get [res_geometry $narrow 0 0 [dict get $RK L]] ring_y]
set row_y [expr {[dict get $lanes_a DB] + $tallest + 1.5}]
set load_shape [res_geometry $wide 0 0 [dict get $LOAD L]]
set load_y [expr {$row_y - $tallest + [dict get $load_shape ring_y]}]
set lanes_b [channel [expr {$row_y + $tallest + 1.4}] {VDD VSS VGA VGB IREP KD ENB CAL_EN K1 K2 K3 N1 N2 N3 VRP VRN}]

# Each pair's lower ends (the drain) and upper ends (VDD) are each one metal
# 2 sheet, with via arrays over the whole of every end. The drain sheet comes
# down to its cascode's drain strap; the VDD sheets meet a stacked VDD bus
# over the loads. The threshold chain is tapped at the first load's lower end.
set offset [expr {[dict get $load_shape ring_x] + 0.3}]
foreach leg {A B} {
    set loads {}
    foreach unit {1 2} side {-1 1} {
        set resistor [resistor XR$leg$unit $wide [snapped [expr {$leg_x($leg) + $side * $offset}] 0.01] $load_y $LOAD viagr 100]
        tie_resistor $resistor body VSS $lanes_a
        foreach end {bottom top} {
            lassign [dict get $resistor $end] x1 y1 x2 y2
            via via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
        }
        lappend loads $resistor
    }
    lassign [dict get [lindex $loads 0] bottom] left - - top
    lassign [dict get [lindex $loads 1] bottom] - low right -
    lassign $up($leg) strap_left strap_right strap_low
    rect m2 $strap_left $strap_low $strap_right $low
    rect m2 $left $low $right $top
    lassign [dict get [lindex $loads 0] top] - bottom - -
    rect m2 $left $bottom $right [expr {$load_y + [dict get $load_shape ring_y] + 4.4}]
    tie_resistor [lindex $loads 0] bottom D$leg $lanes_a
}
set bus_left [expr {$leg_x(A) - $offset - 2.8}]
set bus_right [expr {$leg_x(B) + $offset + 2.8}]
set vdd_bus [list [expr {$load_y + [dict get $load_shape ring_y] + 0.4}] [expr {$load_y + [dict get $load_shape ring_y] + 4.4}]]
plate m2 m4 $bus_left [lindex $vdd_bus 0] $bus_right [lindex $vdd_bus 1]
riser [expr {$bus_right - 1.0}] [lindex $vdd_bus 1] [dict get $lanes_b VDD]
land VDD [dict get $lanes_b VDD] [expr {$bus_right - 1.0}]

set cursor [expr {$legs_right + 0.6}]
foreach {name size drain gate} [list XMIP $SWITCH ENB CAL_EN XMKU $SWITCH KD CAL_EN XMKP $MKP KD KD XMPU $MKP VGA KD] {
    place $name $pfet $size viagr 100
    tie $name drain $drain $lanes_b
    tie $name gate $gate $lanes_b
    tie $name source VDD $lanes_b
    tie $name body VDD $lanes_b
}

foreach {name top bottom} {XRD1 VGA IREP XRD2 IREP VGB} {
    set resistor [place_resistor $name $narrow $RD viagr 100]
    tie_resistor $resistor top $top $lanes_b -0.4
    tie_resistor $resistor bottom $bottom $lanes_b 0.4
    tie_resistor $resistor body VSS $lanes_b
}

# the first unit of each chain reaches its load's tap down in the first channel
foreach {name top bottom} {XRK1 K1 DB XRN1 N1 DA XRN2 N1 N2 XRK2 K1 K2 XRK3 K2 K3 XRN3 N2 N3 XRN4 N3 VRN XRK4 K3 VRP} {
    set resistor [place_resistor $name $narrow $RK viagr 100]
    tie_resistor $resistor top $top $lanes_b -0.4
    tie_resistor $resistor bottom $bottom [expr {$bottom in {DA DB} ? $lanes_a : $lanes_b}] 0.4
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
foreach net {VSS IREP CAL_EN VRP VRN VGA VGB KD ENB} {
    trunk $net $x [list $lanes_a $lanes_b $lanes_c]
    set x [expr {$x + 0.8}]
}
set edge [expr {$x + 0.8}]
foreach net {VCAS VNREF} {land $net [dict get $lanes_a $net] $edge}
land VRN [dict get $lanes_b VRN] $edge
draw_tracks

# ports, in the schematic's order, the supplies on the axis
set middle [expr {([lindex $vdd_bus 0] + [lindex $vdd_bus 1]) / 2}]
pin VDD m4 [expr {$axis - 0.8}] [expr {$middle - 0.8}] [expr {$axis + 0.8}] [expr {$middle + 0.8}]
set middle [expr {([lindex $vss_bus 0] + [lindex $vss_bus 1]) / 2}]
pin VSS m4 [expr {$axis - 0.8}] [expr {$middle - 0.8}] [expr {$axis + 0.8}] [expr {$middle + 0.8}]
pin IREP m4 $irep_left [expr {$irep_low + 0.1}] $irep_right [expr {$irep_top - 0.1}]
edge_pin VCAS $lanes_a $edge
trunk_pin CAL_EN
edge_pin VNREF $lanes_a $edge
trunk_pin VRP
edge_pin VRN $lanes_b $edge

finish gm_replica
quit -noprompt
