source [file join [file dirname [info script]] common.tcl]
start rf_buffer

# sizes, as in the schematic
set MF {W 200 L 0.25 nf 20}
set MS {W 300 L 0.5 nf 30}

set nfet sky130_fd_pr__nfet_01v8

# Floor plan: the sink at the origin and the follower's deep n-well above it.
# The deep n-well reaches 1.72 um past the follower's guard ring, so that its
# n-well ring clears the ring's tap by 0.6 um.
set margin 1.72
set sink [mos_geometry $nfet 0 0 $MS]
set follower [mos_geometry $nfet 0 0 $MF]
set follower_y [expr {[dict get $sink ring_y] + 3.5 + $margin + [dict get $follower ring_y]}]
set well_x [expr {[dict get $follower ring_x] + $margin}]
set well_y [expr {[dict get $follower ring_y] + $margin}]

# devices
set sink [mos XMS $nfet 0 0 $MS viagr 100]
set follower [mos XMF $nfet 0 $follower_y $MF viagr 100]

# isolated p-well over deep n-well; the kit's proc draws the n-well ring round the box
set well [list [expr {-$well_x}] [expr {$follower_y - $well_y}] $well_x [expr {$follower_y + $well_y}]]
rect pwell {*}$well
sky130::deep_nwell_draw

# follower: drain and the n-well ring to VDD, guard ring to the source
set tap_x [expr {$well_x + 0.03}]
set follower_ring [expr {[dict get $follower ring_x] + 0.19}]
set follower_wires [wire_mos $follower [expr {$tap_x + 0.19}] $follower_ring]
set drain [dict get $follower_wires drain]
via mcon [expr {$tap_x - 0.085}] {*}[lrange $drain 0 0] [expr {$tap_x + 0.085}] [lindex $drain 1]
column_via $tap_x {*}$drain
column_via [dict get $follower ring_x] {*}[dict get $follower_wires source]

# sink: source and guard ring to VSS
set sink_ring [expr {[dict get $sink ring_x] + 0.19}]
set sink_wires [wire_mos $sink {} $sink_ring]
column_via [dict get $sink ring_x] {*}[dict get $sink_wires source]

# output, from the follower's source strap down to the sink's drain strap
rect m2 -1.5 [lindex [dict get $sink_wires drain] 1] 1.5 [lindex [dict get $follower_wires source] 1]

# OUT1 from outside the deep n-well onto the follower's gate connector
set gate_x [dict get $follower_wires gate]
set input [list [expr {-$well_x - 2.0}] [expr {$follower_y - 0.3}] [lindex $gate_x 1] [expr {$follower_y + 0.3}]]

# ports, in the schematic's order
set left [expr {[lindex [dict get $follower columns] 0] - 0.2}]
pin VDD m2 $left [lindex $drain 0] [expr {$tap_x + 0.19}] [lindex $drain 1]
set left [expr {[lindex [dict get $sink columns] 0] - 0.2}]
pin VSS m2 $left [lindex [dict get $sink_wires source] 0] $sink_ring [lindex [dict get $sink_wires source] 1]
pin OUT1 m1 {*}$input
pin RFOUT m2 -1.5 [expr {[dict get $sink top] + 1.0}] 1.5 [expr {$follower_y - [dict get $follower half]}]
pin VBUF m1 [lindex [dict get $sink_wires gate] 0] [dict get $sink bottom] \
    [lindex [dict get $sink_wires gate] 1] [dict get $sink top]

finish rf_buffer
quit -noprompt
