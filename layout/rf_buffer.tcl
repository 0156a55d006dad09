source [file join [file dirname [info script]] common.tcl]
start rf_buffer

# sizes, as in the schematic
set MF {W 400 L 0.18 nf 80}
set MS {W 500 L 0.5 nf 50}
set RS {L 2.6}
set degeneration_units 5
set MCD {W 120 L 8 nf 4}
set RCD {L 0.6}
set units 4

set nfet sky130_fd_pr__nfet_01v8
set wide sky130_fd_pr__res_high_po_5p73

# Floor plan: the sink's degeneration units in a row on the VSS bus, the sink
# over them and the follower's deep n-well above it, the four decoupling
# capacitors in a row on the right with their dampers over them, a VSS bus
# along the foot of the cell and a VDD bus along its top. The deep n-well
# reaches 1.72 um past the follower's guard ring, so that its n-well ring
# clears the ring's tap by 0.6 um.
set margin 1.72
set vss_bus {-10.6 -6.6}
set unit_shape [res_geometry $wide 0 0 [dict get $RS L]]
set degeneration_y [snapped [expr {[lindex $vss_bus 1] + 0.3 + [dict get $unit_shape ring_y]}] 0.01]
set sink [mos_geometry $nfet 0 0 $MS]
set sink_y [snapped [expr {$degeneration_y + [dict get $unit_shape ring_y] + 0.6 + [dict get $sink ring_y]}] 0.01]
set follower [mos_geometry $nfet 0 0 $MF]
set follower_y [expr {$sink_y + [dict get $sink ring_y] + 3.5 + $margin + [dict get $follower ring_y]}]
set well_x [expr {[dict get $follower ring_x] + $margin}]
set well_y [expr {[dict get $follower ring_y] + $margin}]

# Each capacitor is drawn as two halves of two fingers, because the middle
# column of four 30 um fingers lies more than 15 um from any tap (LU.2).
set HALF [dict replace $MCD W [expr {[dict get $MCD W] / 2}] nf [expr {[dict get $MCD nf] / 2}]]
set capacitor [mos_geometry $nfet 0 0 $HALF]
set damper [res_geometry $wide 0 0 [dict get $RCD L]]
set cap_y [snapped [expr {[lindex $vss_bus 1] + 0.3 + [dict get $capacitor ring_y]}] 0.01]
set res_y [expr {$cap_y + [dict get $capacitor ring_y] + [dict get $damper ring_y] + 0.3}]
set vdd_bus [list [expr {$res_y + 0.52}] [expr {$res_y + [dict get $damper ring_y] + 3.6}]]

# devices
# The guard rings are tied to metal 1 on three sides. The top and bottom
# rows of cuts stop short of the right-hand column, which reaches the
# corners, and metal 1 patches join them there.
set sink [mos XMS $nfet 0 $sink_y $MS viagr 100 viagt 95 viagb 95]
set follower [mos XMF $nfet 0 $follower_y $MF viagr 100 viagt 90 viagb 90]
foreach device [list $sink $follower] {
    set x [expr {[dict get $device x] + [dict get $device ring_x]}]
    foreach y [list [expr {[dict get $device y] - [dict get $device ring_y]}] [expr {[dict get $device y] + [dict get $device ring_y]}]] {
        rect m1 [expr {$x - 1.6}] [expr {$y - 0.115}] [expr {$x + 0.1}] [expr {$y + 0.115}]
    }
}

# isolated p-well over deep n-well; the kit's proc draws the n-well ring round the box
set well [list [expr {-$well_x}] [expr {$follower_y - $well_y}] $well_x [expr {$follower_y + $well_y}]]
rect pwell {*}$well
sky130::deep_nwell_draw

# follower: drain and the n-well ring to VDD, guard ring to the source
set tap_x [expr {$well_x + 0.03}]
set follower_ring [expr {[dict get $follower ring_x] + 0.19}]
set follower_wires [wire_mos $follower [expr {$tap_x + 0.19}] $follower_ring 0 0.22]
set drain [dict get $follower_wires drain]
via mcon [expr {$tap_x - 0.085}] {*}[lrange $drain 0 0] [expr {$tap_x + 0.085}] [lindex $drain 1]
column_via $tap_x {*}$drain
column_via [dict get $follower ring_x] {*}[dict get $follower_wires source]

# gate poly contacted at both ends of every finger
comb $follower 0.22

# sink: source strap to the degeneration units, guard ring to VSS
set sink_ring [expr {[dict get $sink ring_x] + 0.19}]
set sink_wires [wire_mos $sink {} {} 0 0.22]

# degeneration units side by side in one guard ring, its foot tied to VSS
device XRS $wide 0 $degeneration_y l [dict get $RS L] nx $degeneration_units viagb 100
# the generator's pitch: a unit's 5.73 um and 0.48 um between units
set step 6.21
set units_rs {}
for {set unit 0} {$unit < $degeneration_units} {incr unit} {
    set x [expr {($unit - ($degeneration_units - 1) / 2.0) * $step}]
    lappend units_rs [res_geometry $wide $x $degeneration_y [dict get $RS L]]
}

# output spine from the follower's source strap down to the sink's drain strap
set spine [expr {[lindex [dict get $follower columns] end] - 0.2}]
rect m2 -$spine [lindex [dict get $sink_wires drain] 1] $spine [lindex [dict get $follower_wires source] 1]

# guard rings' lower sides onto the metal 2 below them: the follower's on the
# spine, the degeneration units' on the VSS bus
set follower_foot [expr {$follower_y - [dict get $follower ring_y]}]
via via1 [expr {-$spine + 0.1}] [expr {$follower_foot - 0.075}] [expr {$spine - 0.1}] [expr {$follower_foot + 0.075}]
set unit_foot [expr {$degeneration_y - [dict get $unit_shape ring_y]}]
set unit_span [expr {[lindex [dict get [lindex $units_rs end] bottom] 2] - 0.3}]
via via1 -$unit_span [expr {$unit_foot - 0.075}] $unit_span [expr {$unit_foot + 0.075}]

# The sink's ring reaches VSS only through a metal 1 strap from its lower
# right-hand corner to the bus, because its lower side lies under the source sheet.
set corner_x [dict get $sink ring_x]
set bus_top [lindex $vss_bus 1]
rect m1 [expr {$corner_x - 0.3}] [expr {$bus_top - 2.0}] [expr {$corner_x + 0.1}] [expr {$sink_y - [dict get $sink ring_y] + 0.115}]
via via1 [expr {$corner_x - 0.23}] [expr {$bus_top - 1.9}] [expr {$corner_x + 0.03}] [expr {$bus_top - 0.3}]

# OUT1 from outside the deep n-well onto the follower's gate connector
set gate_x [dict get $follower_wires gate]
set input [list [expr {-$well_x - 2.0}] [expr {$follower_y - 0.3}] [lindex $gate_x 1] [expr {$follower_y + 0.3}]]

# decoupling halves, each one's columns on a metal 2 plate down into the VSS bus
set left [expr {max($sink_ring, $well_x + 0.4) + 2.0}]
set pitch [expr {4 * [dict get $capacitor ring_x] + 3.0}]
set dampers {}
for {set unit 0} {$unit < $units} {incr unit} {
    set x [snapped [expr {$left + 2 * [dict get $capacitor ring_x] + 0.5 + $unit * $pitch}] 0.01]
    foreach side {-1 1} part {a b} {
        set centre [snapped [expr {$x + $side * ([dict get $capacitor ring_x] + 0.5)}] 0.01]
        set cap [mos XMCD$unit$part $nfet $centre $cap_y $HALF viagr 100]
        set half [dict get $cap half]
        set ring [expr {$centre + [dict get $cap ring_x]}]
        foreach column [concat [dict get $cap columns] $ring] {
            column_via $column [expr {$cap_y - $half + 0.05}] [expr {$cap_y + $half - 0.05}]
        }
        rect m2 [expr {[lindex [dict get $cap columns] 0] - 0.2}] [lindex $vss_bus 0] \
            [expr {$ring + 0.19}] [expr {$cap_y + $half - 0.05}]
        wire_gate $cap

        # A damper over each half, the gate bar rising on metal 1 into its
        # lower end. The riser stays under 3 um wide, so that the columns
        # below keep the narrow metal 1 spacing.
        set resistor [resistor XRCD[llength $dampers] $wide $centre $res_y $RCD guard 0]
        lappend dampers $resistor
        lassign [dict get $resistor bottom] - - - top
        rect m1 [expr {$centre - 1.2}] [expr {[dict get $cap top] - 0.115}] [expr {$centre + 1.2}] $top
    }
}

# damper ends: the lower ones joined on metal 2 (DK), the upper ones into the VDD bus
set first [lindex [dict get [lindex $dampers 0] bottom] 0]
set last [lindex [dict get [lindex $dampers end] bottom] 2]
lassign [dict get [lindex $dampers 0] bottom] - low - high
rect m2 $first $low $last $high
foreach resistor $dampers {
    foreach end {bottom top} {
        lassign [dict get $resistor $end] x1 y1 x2 y2
        via via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
}
set right [expr {$last + 0.7}]

# The sink's source strap runs down as a sheet of metals 2 to 4 onto the
# upper ends of the degeneration units, and the VSS bus rises over their
# lower ends, so each unit's current runs straight down.
set sink_left [expr {[lindex [dict get $sink columns] 0] - 0.2}]
set sink_right [expr {[lindex [dict get $sink columns] end] + 0.2}]
set source_top [lindex [dict get $sink_wires source] 1]
set upper_low [expr {[lindex [dict get [lindex $units_rs 0] top] 1] - 0.06}]
set lower_high [expr {[lindex [dict get [lindex $units_rs 0] bottom] 3] + 0.06}]
rect m2 $sink_left $upper_low $sink_right $source_top
plate m2 m4 $sink_left $upper_low $sink_right [expr {$source_top - 0.1}]
foreach resistor $units_rs {
    foreach end {top bottom} {
        lassign [dict get $resistor $end] x1 y1 x2 y2
        via via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
}

# VSS bus under the degeneration units and the capacitors
plate m2 m4 $sink_left [lindex $vss_bus 0] $sink_right $lower_high
plate m2 m4 $sink_left [lindex $vss_bus 0] $right [lindex $vss_bus 1]

# VDD bus over the dampers, the follower's drain strap stacked up into it
set follower_left [expr {[lindex [dict get $follower columns] 0] - 0.2}]
set follower_right [expr {[lindex [dict get $follower columns] end] + 0.2}]
plate m2 m4 $follower_left [expr {[lindex $drain 0] + 0.1}] $follower_right [lindex $vdd_bus 1]
rect m2 $follower_left [lindex $vdd_bus 0] $right [lindex $vdd_bus 1]
set ring_top [expr {$res_y + [dict get $damper ring_y] - 0.3}]
plate m2 m4 $follower_left $ring_top $right [lindex $vdd_bus 1]

# ports, in the schematic's order
pin VDD m4 $follower_left $ring_top $follower_right [lindex $vdd_bus 1]
pin VSS m4 $sink_left [lindex $vss_bus 0] $sink_ring [lindex $vss_bus 1]
pin OUT1 m1 {*}$input
pin RFOUT m2 -$spine [expr {[dict get $sink top] + 1.0}] $spine [expr {$follower_y - [dict get $follower half]}]
pin VBUF m1 [lindex [dict get $sink_wires gate] 0] [dict get $sink bottom] \
    [lindex [dict get $sink_wires gate] 1] [dict get $sink top]

finish rf_buffer
quit -noprompt
