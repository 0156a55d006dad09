# unit sources of bias_dac, as in its schematic
set DAC_UNIT {W 2 L 4 nf 1}
set DAC_HALF {W 1 L 4 nf 1}

# Slots of the active array (4 rows of 22) by row,column from 1,1 at the
# bottom left, each given its drain net. The middle four slots take the
# single units and the pair of G1. Every other weight, the reference diodes
# on VNREF included, takes pairs of slots mirrored through the centre, handed
# out in order of distance so that each weight spreads from the middle to the
# edges.
proc dac_plan {pitch_x pitch_y} {
    set plan [dict create 2,11 G1 3,12 G1 2,12 G0 3,11 GHALF 1,22 dummy 4,1 dummy]
    set pairs {}
    foreach row {1 2} {
        for {set column 1} {$column <= 22} {incr column} {
            if {[dict exists $plan $row,$column]} continue
            set distance [expr {hypot(($column - 11.5) * $pitch_x, ($row - 2.5) * $pitch_y)}]
            lappend pairs [list $distance $row $column]
        }
    }

    set counts {GOFF 9 G5 16 G4 8 G3 4 VNREF 2 G2 2}
    set given [dict map {net count} $counts {expr 0}]
    set total [llength $pairs]
    set index 0
    foreach pair [lsort -real -index 0 $pairs] {
        incr index
        set best {}
        dict for {net count} $counts {
            set owed [expr {$count * $index / double($total) - [dict get $given $net]}]
            if {$best eq {} || $owed > $most + 1e-9} {lassign [list $net $owed] best most}
        }
        dict incr given $best
        lassign $pair distance row column
        dict set plan $row,$column $best
        dict set plan [expr {5 - $row}],[expr {23 - $column}] $best
    }

    set found [dict create]
    dict for {slot net} $plan {dict incr found $net}
    foreach {net units} {GOFF 18 G5 32 G4 16 G3 8 G2 4 G1 2 G0 1 GHALF 1 VNREF 4 dummy 2} {
        if {[dict get $found $net] != $units} {error "array plan gives $net [dict get $found $net] units"}
    }
    return $plan
}

# The unit array with a ring of dummies, its lower left slot centred at x y.
# Every unit's drain and source rise on metal 1 into the channel of metal 2
# lanes above its row. The output lanes run right to one metal 3 trunk each,
# and the reference diodes' lane runs left to the VNREF trunk on metal 1.
# Gates join along each row on local interconnect and run left on metal 1 to
# that trunk. Dummies tie their gates to their sources and both ends to the
# VSS lane. Returns where the cell above connects: each output trunk's x and
# y span, the VNREF trunk, the VSS side of the guard ring and the outline.
proc dac_array {x y} {
    global DAC_UNIT DAC_HALF
    set nfet sky130_fd_pr__nfet_01v8
    set lanes {VSS GOFF G5 G4 G3 G2 G1 G0 GHALF VNREF}
    set outputs {GOFF G5 G4 G3 G2 G1 G0 GHALF}
    set shape [mos_geometry $nfet 0 0 $DAC_UNIT]
    set half [dict get $shape half]
    set reach [lindex [dict get $shape columns] 1]
    set gate [expr {[dict get $shape patch] + 0.02}]
    set pitch_x [expr {2 * $reach + 0.71}]
    set pitch_y [expr {2 * $half + 6.75}]
    set plan [dac_plan $pitch_x $pitch_y]

    set left [expr {$x - $reach - 0.945}]
    set right [expr {$x + 23 * $pitch_x + $reach + 0.945}]
    set vnref_x [expr {$left - 0.7}]
    set trunk [dict create]
    set k 0
    foreach net $outputs {
        dict set trunk $net [expr {$right + 1.2 + 0.8 * $k}]
        incr k
    }
    set ends [dict create]

    for {set row 0} {$row <= 5} {incr row} {
        set row_y [expr {$y + $row * $pitch_y}]
        set gate_y [expr {$row_y - $half - 0.275}]
        set used [dict create VSS [list [expr {$x - $reach - 0.2}] [expr {$right + 0.19}]]]
        set active {}
        set sources {}
        for {set column 0} {$column <= 23} {incr column} {
            set slot_x [expr {$x + $column * $pitch_x}]
            set net [expr {[dict exists $plan $row,$column] ? [dict get $plan $row,$column] : "dummy"}]
            set size [expr {$net eq "GHALF" ? $DAC_HALF : $DAC_UNIT}]
            set centre [expr {$row_y - $half + [dict get $size W] / 2.0}]
            set unit [mos XU${row}_$column $nfet $slot_x $centre $size guard 0 viagate 0]
            lassign [dict get $unit columns] drain source
            lappend sources $source

            if {$net eq "dummy"} {
                rect li [expr {$slot_x + $gate - 0.2}] [expr {$gate_y - 0.085}] [expr {$source + 0.085}] [expr {$row_y - $half + 0.3}]
                set net VSS
            } else {
                lappend active $slot_x
            }

            foreach end [list $drain $source] target [list $net VSS] {
                set lane_y [expr {$row_y + $half + 0.5 + 0.55 * [lsearch $lanes $target]}]
                rect m1 [expr {$end - 0.115}] $centre [expr {$end + 0.115}] $lane_y
                column_via $end [expr {$lane_y - 0.19}] [expr {$lane_y + 0.19}]
                if {$target eq "VNREF"} {
                    set far [expr {$end + 0.2}]
                    if {[dict exists $used VNREF]} {set far [expr {max($far, [lindex [dict get $used VNREF] 1])}]}
                    dict set used VNREF [list [expr {$vnref_x - 0.2}] $far]
                } elseif {![dict exists $used $target]} {
                    dict set used $target [list [expr {$end - 0.2}] [expr {[dict get $trunk $target] + 0.2}]]
                }
            }
        }

        # Substrate tap across the channel's foot, tied through every source on
        # the way up, so that no n-diffusion lies 15 um from a tap (LU.2).
        set tap_y [expr {$row_y + $half + 0.6}]
        box values [snapped [expr {$x - 0.6}]]um [snapped $tap_y]um \
            [snapped [expr {$x + 23 * $pitch_x + 0.6}]]um [snapped [expr {$tap_y + 0.17}]]um
        sky130::subconn_draw
        foreach source $sources {
            via mcon [expr {$source - 0.085}] $tap_y [expr {$source + 0.085}] [expr {$tap_y + 0.17}]
        }

        dict for {net span} $used {
            set lane_y [expr {$row_y + $half + 0.5 + 0.55 * [lsearch $lanes $net]}]
            rect m2 [lindex $span 0] [expr {$lane_y - 0.15}] [lindex $span 1] [expr {$lane_y + 0.15}]
            switch $net {
                VSS {column_via $right [expr {$lane_y - 0.19}] [expr {$lane_y + 0.19}]}
                VNREF {
                    cut via1 $vnref_x $lane_y
                    dict lappend ends VNREF $lane_y
                }
                default {
                    set trunk_x [dict get $trunk $net]
                    cut via2 $trunk_x $lane_y
                    dict lappend ends $net $lane_y
                }
            }
        }

        if {$active ne {}} {
            set first [lindex $active 0]
            rect li [expr {$first - $gate}] [expr {$gate_y - 0.525}] [expr {[lindex $active end] + $gate}] [expr {$gate_y + 0.085}]
            via mcon [expr {$first - 0.3}] [expr {$gate_y - 0.365}] [expr {$first + 0.3}] [expr {$gate_y - 0.185}]
            rect m1 [expr {$left - 0.9}] [expr {$gate_y - 0.425}] $first [expr {$gate_y - 0.125}]
            dict lappend ends VNREF [expr {$gate_y - 0.275}]
        }
    }

    # guard ring, tapped to VSS on its right-hand side
    set bottom [expr {$y - $half - 1.2}]
    set top [expr {$y + 5 * $pitch_y + $half + 1.5}]
    box values [snapped $left]um [snapped $bottom]um [snapped $right]um [snapped $top]um
    sky130::subconn_guard_draw
    via mcon [expr {$right - 0.085}] $bottom [expr {$right + 0.085}] $top
    rect m1 [expr {$right - 0.145}] $bottom [expr {$right + 0.145}] $top

    # trunks
    set result [dict create]
    set span [lsort -real [dict get $ends VNREF]]
    set vnref [list [expr {[lindex $span 0] - 0.15}] [expr {[lindex $span end] + 0.15}]]
    rect m1 [expr {$left - 0.9}] [lindex $vnref 0] [expr {$left - 0.5}] [lindex $vnref 1]
    dict set result VNREF [list $vnref_x {*}$vnref]
    foreach net $outputs {
        set span [lsort -real [dict get $ends $net]]
        set trunk_x [dict get $trunk $net]
        set reach_y [list [expr {[lindex $span 0] - 0.4}] [expr {[lindex $span end] + 0.4}]]
        rect m3 [expr {$trunk_x - 0.2}] [lindex $reach_y 0] [expr {$trunk_x + 0.2}] [lindex $reach_y 1]
        dict set result $net [list $trunk_x {*}$reach_y]
    }
    dict set result VSS [list $right $bottom $top]
    dict set result outline [list $left $bottom [expr {[dict get $trunk GHALF] + 0.2}] $top]
    return $result
}
