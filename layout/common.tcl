units internal
snap internal
set device_cells [dict create]

proc snapped {value {grid 0.005}} {
    return [expr {round($value / $grid) * $grid}]
}

proc start {cell} {
    cellname rename (UNNAMED) $cell
    load $cell
}

# mag files of the top cell and its devices go to the working folder
proc finish {cell} {
    load $cell
    select top cell
    lassign [box values] left bottom right top
    puts [format "%s: %.2f x %.2f um" $cell [expr {($right - $left) * 0.005}] [expr {($top - $bottom) * 0.005}]]
    writeall force
    gds write $cell.gds
}

proc rect {layer x1 y1 x2 y2} {
    set left [snapped [expr {min($x1, $x2)}]]
    set right [snapped [expr {max($x1, $x2)}]]
    set bottom [snapped [expr {min($y1, $y2)}]]
    set top [snapped [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# A cut with both of its layers grown round it, 0.06 um (0.31 um for via 4).
# Over a large rectangle Magic writes an array of cuts into the GDS. Its
# resistance extraction takes one array as one node, so a long array is laid
# in pieces at most 2.5 um long, a cut spacing apart, to spread the current
# along it. A row of mcon stays whole, because its cuts come out too close.
proc via {cut x1 y1 x2 y2} {
    set layers [dict get {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $cut]
    set grow [expr {$cut eq "via4" ? 0.31 : 0.06}]
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] left bottom right top
    foreach layer $layers {
        rect $layer [expr {$left - $grow}] [expr {$bottom - $grow}] [expr {$right + $grow}] [expr {$top + $grow}]
    }
    set gap [dict get {mcon 0.19 via1 0.17 via2 0.2 via3 0.2 via4 0.8} $cut]
    set across [expr {$right - $left >= $top - $bottom}]
    set low [expr {$across ? $left : $bottom}]
    set high [expr {$across ? $right : $top}]
    set longest [expr {$cut eq "mcon" ? $high - $low : 2.5}]
    foreach piece [pieces $low $high $longest $gap] {
        lassign $piece start end
        if {$across} {
            rect $cut $start $bottom $end $top
        } else {
            rect $cut $left $start $right $end
        }
    }
}

# cut arrays through every layer from one metal to another over one rectangle
proc stack {from to x1 y1 x2 y2} {
    set cuts {via1 via2 via3 via4}
    foreach cut [lrange $cuts [expr {[string index $from 1] - 1}] [expr {[string index $to 1] - 2}]] {
        via $cut $x1 $y1 $x2 $y2
    }
}

# a square cut of the smallest size centred at x y
proc cut {name x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $name]
    via $name [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal 1 column at x down onto metal 2 between low and high. The metals
# grow only along the column, so that a pad clears the next column at the
# 0.44 um pitch of a single short finger.
proc column_via {x low high} {
    set low [expr {$low + 0.06}]
    set high [expr {$high - 0.06}]
    if {$high - $low < 0.26} {
        set middle [expr {($low + $high) / 2}]
        lassign [list [expr {$middle - 0.13}] [expr {$middle + 0.13}]] low high
    }
    foreach layer {m1 m2} {
        rect $layer [expr {$x - 0.13}] [expr {$low - 0.06}] [expr {$x + 0.13}] [expr {$high + 0.06}]
    }
    rect via1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# One of the kit's generated devices with its origin at x y (um). Origins go
# on the 10 nm grid, because Magic's rule check finds slivers in a resistor
# placed on an odd 5 nm step.
proc device {name model x y args} {
    global device_cells
    set key [list $model {*}$args]
    if {![dict exists $device_cells $key]} {
        dict set device_cells $key [magic::gencell_makecell sky130::$model {*}$args]
    }
    box values 0 0 0 0
    getcell [dict get $device_cells $key] child 0 0 parent [snapped $x 0.01]um [snapped $y 0.01]um
    identify $name
}

# Where a transistor of total width W in nf fingers, centred at x y, puts
# what the wiring needs. The generator leaves its fingers unconnected. The
# result holds the x of every diffusion column (even ones are drains, odd ones
# sources) and of every gate, the y of the gate contact rows above and below,
# the finger's half width, the half length of a gate contact's metal and the
# half sizes of the guard ring's centre line.
proc mos_geometry {model x y size} {
    dict with size {}
    set half [expr {double($W) / $nf / 2}]
    set effective [expr {$nf > 1 ? max($L / 2.0, 0.095) : $L / 2.0}]
    set pitch [expr {2 * $effective + 0.29}]
    set columns {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + ($k - $nf / 2.0) * $pitch}]
        if {$k < $nf} {lappend gates [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]}
    }
    set row [expr {$half + ([string match *pfet* $model] ? 0.32 : 0.275)}]
    return [dict create x $x y $y columns $columns gates $gates pitch $pitch half $half \
        top [expr {$y + $row}] bottom [expr {$y - $row}] \
        patch [expr {max($L - 0.16, 0.17) / 2 + 0.06}] \
        ring_x [expr {$nf * $pitch / 2 + 0.57}] ring_y [expr {$row + 0.51}]]
}

proc mos {name model x y size args} {
    device $name $model $x $y w [expr {double([dict get $size W]) / [dict get $size nf]}] \
        l [dict get $size L] nf [dict get $size nf] {*}$args
    return [mos_geometry $model $x $y $size]
}

# Metal 2 drain strap above the centre line and source strap below (the other
# way round with flip), across every column and on to the x given, and metal 1
# gate bars along both contact rows, joined by a connector left of the guard
# ring. Returns the straps' y spans and the connector's x span.
proc wire_mos {geometry {drain_end {}} {source_end {}} {flip 0} {reach 0.33}} {
    dict with geometry {}
    set first [expr {[lindex $columns 0] - 0.2}]
    set last [expr {[lindex $columns end] + 0.2}]
    if {$drain_end eq {}} {set drain_end $last}
    if {$source_end eq {}} {set source_end $last}
    set drain [list [expr {$y + 0.2}] [expr {$y + $half - 0.05}]]
    set source [list [expr {$y - $half + 0.05}] [expr {$y - 0.2}]]
    if {$flip} {lassign [list $source $drain] drain source}

    set k 0
    foreach column $columns {
        column_via $column {*}[expr {$k % 2 ? $source : $drain}]
        incr k
    }
    rect m2 $first [lindex $drain 0] $drain_end [lindex $drain 1]
    rect m2 $first [lindex $source 0] $source_end [lindex $source 1]
    return [dict create drain $drain source $source gate [wire_gate $geometry $reach]]
}

# A reach under 0.25 um keeps the bars 0.14 um clear of metal 1 on the
# guard ring's top and bottom sides (viagt, viagb).
proc wire_gate {geometry {reach 0.33}} {
    dict with geometry {}
    set left [expr {$x - $ring_x - 0.55}]
    set right [expr {[lindex $gates end] + $patch}]
    rect m1 $left [expr {$top - 0.115}] $right [expr {$top + $reach}]
    rect m1 $left [expr {$bottom + 0.115}] $right [expr {$bottom - $reach}]
    rect m1 $left [expr {$bottom - $reach}] [expr {$left + 0.3}] [expr {$top + $reach}]
    return [list $left [expr {$left + 0.3}]]
}

# Below L 0.26 um the generator contacts each finger at one end only. A poly
# bar along both contact rows, with a contact on every inner finger, reaches
# each finger from both ends and cuts its gate poly to a quarter. The end
# fingers keep their own single contact, because a dummy's contact head may
# stand 0.48 um away. A reach under 0.25 um keeps the metal 1 bars clear of
# metal 1 on a guard ring's top and bottom sides, as in wire_gate.
proc comb {geometry {reach 0.33}} {
    dict with geometry {}
    # a matched transistor keeps the columns right of each of its gates
    if {![info exists gates]} {set gates [lmap column $columns {expr {$column - $pitch / 2}}]}
    foreach row [list $top $bottom] {
        set outward [expr {$row > $y ? 1 : -1}]
        set first [expr {[lindex $gates 0] - 0.09}]
        set last [expr {[lindex $gates end] + 0.09}]
        rect poly $first [expr {$row - 0.165}] $last [expr {$row + 0.165}]
        rect li $first [expr {$row - 0.085}] $last [expr {$row + 0.085}]
        rect m1 $first [expr {$row - 0.115 * $outward}] $last [expr {$row + $reach * $outward}]
        foreach gate [lrange $gates 1 end-1] {
            foreach layer {pc mcon} {
                rect $layer [expr {$gate - 0.085}] [expr {$row - 0.085}] [expr {$gate + 0.085}] [expr {$row + 0.085}]
            }
        }
    }
}

# A single finger under 1 um wide leaves no room for straps. Its drain rises
# on a metal 2 stub past the guard ring, and its source drops on another and
# runs right to x. Returns the stubs' ends as the strap spans.
proc wire_narrow {geometry x_source} {
    dict with geometry {}
    lassign $columns drain source
    foreach column $columns {
        rect m1 [expr {$column - 0.13}] [expr {$y - 0.16}] [expr {$column + 0.13}] [expr {$y + 0.16}]
        rect via1 [expr {$column - 0.13}] [expr {$y - 0.13}] [expr {$column + 0.13}] [expr {$y + 0.13}]
    }
    set high [expr {$y + $ring_y + 0.6}]
    set low [expr {$y - $ring_y - 0.6}]
    rect m2 [expr {$drain - 0.13}] [expr {$y - 0.16}] [expr {$drain + 0.13}] [expr {$high + 0.2}]
    rect m2 [expr {$source - 0.13}] [expr {$low - 0.2}] [expr {$source + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$source - 0.13}] [expr {$low - 0.2}] [expr {$x_source + 0.2}] [expr {$low + 0.2}]
    return [dict create drain [list [expr {$high - 0.2}] [expr {$high + 0.2}]] \
        source [list [expr {$low - 0.2}] [expr {$low + 0.2}]] gate [wire_gate $geometry]]
}

# Where a res_high_po of length L, centred at x y, puts its metal 1 ends
# (x1 y1 x2 y2, well inside the generator's) and its guard ring's centre line.
# The width comes from the model's name.
proc res_geometry {model x y L} {
    regexp {_(\d)p(\d\d)$} $model -> units hundredths
    set half [expr {($units + $hundredths / 100.0) / 2}]
    set body [expr {($L - 0.16) / 2}]
    set head [expr {$body + 2.16}]
    return [dict create \
        top [list [expr {$x - $half + 0.1}] [expr {$y + $body + 0.3}] [expr {$x + $half - 0.1}] [expr {$y + $head - 0.3}]] \
        bottom [list [expr {$x - $half + 0.1}] [expr {$y - $head + 0.3}] [expr {$x + $half - 0.1}] [expr {$y - $body - 0.3}]] \
        ring_x [expr {$half + 0.565}] ring_y [expr {$head + 0.565}]]
}

proc resistor {name model x y size args} {
    device $name $model $x $y l [dict get $size L] {*}$args
    return [res_geometry $model $x $y [dict get $size L]]
}

# Routing above the devices: a metal 3 riser climbs from a metal 2 strap at
# from to a metal 4 track at y, which runs along x for one net. Tracks are
# painted at the end by draw_tracks, from their first riser to their last.
set tracks [dict create]

proc land {net y x} {
    global tracks
    set key [list $net [snapped $y]]
    if {[dict exists $tracks $key]} {
        lassign [dict get $tracks $key] low high
        dict set tracks $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set tracks $key [list $x $x]
    }
}

proc riser {x from to} {
    cut via2 $x $from
    rect m3 [expr {$x - 0.22}] $from [expr {$x + 0.22}] $to
    cut via3 $x $to
}

proc draw_tracks {} {
    global tracks
    dict for {key span} $tracks {
        lassign $key net y
        lassign $span low high
        if {$high - $low < 0.2} {lassign [list [expr {$low - 0.1}] [expr {$high + 0.1}]] low high}
        rect m4 [expr {$low - 0.22}] [expr {$y - 0.22}] [expr {$high + 0.22}] [expr {$y + 0.22}]
    }
}

# the y of each net's track in a channel whose lowest track is at y
proc channel {y nets} {
    set result [dict create]
    foreach net $nets {
        dict set result $net $y
        set y [expr {$y + 0.8}]
    }
    return $result
}

# A riser from one terminal of a wired transistor to its net's track: drain
# and source from the middle of their straps, the gate from the top of its
# connector, the body from the guard ring's right-hand side above the fingers
# (the ring needs viagr). Each x is a riser; the default is the first drain
# column, the first source column or the ring.
proc hook {geometry wires terminal net track {places {}}} {
    set centre [dict get $geometry y]
    set half [dict get $geometry half]
    switch $terminal {
        drain - source {
            lassign [dict get $wires $terminal] low high
            set from [expr {($low + $high) / 2}]
            if {$places eq {}} {
                set places [lindex [dict get $geometry columns] [expr {$terminal eq "drain" ? 0 : 1}]]
            }
        }
        gate {
            set places [expr {[lindex [dict get $wires gate] 0] + 0.15}]
            set from [expr {[dict get $geometry top] + 0.2}]
            cut via1 $places $from
        }
        body {
            set places [expr {[dict get $geometry x] + [dict get $geometry ring_x]}]
            set from [expr {$centre + $half + 0.5}]
            cut via1 $places $from
        }
    }
    foreach x $places {
        riser $x $from $track
        land $net $track $x
    }
}

# Transistors of a routed cell are kept by name with their wiring. The
# source riser (the spot) stands on an inner source column 0.75 um or more
# from the first drain column, or else the source strap runs on past the
# guard ring to a riser of its own.
set parts [dict create]

proc transistor {name model x y size args} {
    global parts
    set geometry [mos $name $model $x $y $size {*}$args]
    set columns [dict get $geometry columns]
    set ring [expr {$x + [dict get $geometry ring_x]}]
    set spot {}
    foreach k {1 3} {
        if {$k < [llength $columns] - 1 && [lindex $columns $k] - [lindex $columns 0] >= 0.75} {
            set spot [lindex $columns $k]
            break
        }
    }
    if {[dict get $geometry half] < 0.5} {
        set spot [expr {$ring + 0.9}]
        set wires [wire_narrow $geometry $spot]
    } elseif {$spot ne {}} {
        set wires [wire_mos $geometry]
    } else {
        set spot [expr {$ring + 0.9}]
        set wires [wire_mos $geometry {} [expr {$spot + 0.2}]]
    }
    dict set parts $name [dict create geometry $geometry wires $wires spot $spot]
    return $geometry
}

# riser from a transistor's terminal to the net's track among lanes
proc tie {name terminal net lanes {places {}}} {
    global parts
    set part [dict get $parts $name]
    if {$terminal eq "source" && $places eq {}} {set places [dict get $part spot]}
    hook [dict get $part geometry] [dict get $part wires] $terminal $net [dict get $lanes $net] $places
}

# space taken left and right of a transistor's centre, risers included
proc reach {model size} {
    set geometry [mos_geometry $model 0 0 $size]
    return [list [expr {[dict get $geometry ring_x] + 1.1}] [expr {[dict get $geometry ring_x] + 1.5}]]
}

# riser from a resistor's top or bottom end, shifted by offset, or from the
# right-hand side of its guard ring (body, which needs viagr)
proc tie_resistor {geometry end net lanes {offset 0}} {
    lassign [dict get $geometry top] left - right high
    lassign [dict get $geometry bottom] - low
    set x [expr {($left + $right) / 2}]
    if {$end eq "body"} {
        set x [expr {$x + [dict get $geometry ring_x]}]
        set y [expr {($high + $low) / 2}]
    } else {
        lassign [dict get $geometry $end] - bottom - top
        set x [expr {$x + $offset}]
        set y [expr {($bottom + $top) / 2}]
    }
    cut via1 $x $y
    riser $x $y [dict get $lanes $net]
    land $net [dict get $lanes $net] $x
}

# Transistors of equal size on one diffusion in one guard ring, with two
# dummy fingers at each end and between them: D A D B D. Each transistor's
# outer columns are sources, so that the dummies share them. Every source
# and dummy column goes to one source strap, which also takes the guard
# ring, so the body must be the source net. Each dummy's gates reach its
# middle column on local interconnect. Below L 0.26 um the generator puts
# the first finger's gate contact in the lower row and alternates from there,
# so a dummy's first gate is reached in the lower row and its second in the
# upper one, clear of the neighbours' contacts. The first transistor's gate connector is
# left of the ring and any second one's right of it. Each transistor is kept
# for tie with its first drain column as column 0.
proc matched {names model x y size} {
    global parts
    dict with size {}
    set count [llength $names]
    set width [expr {double($W) / $nf}]
    set pitch [expr {2 * max($L / 2.0, 0.095) + 0.29}]
    set fingers [expr {$count * ($nf + 2) + 2}]
    set half [expr {$width / 2}]
    set row [expr {$half + ([string match *pfet* $model] ? 0.32 : 0.275)}]
    set top [expr {$y + $row}]
    set bottom [expr {$y - $row}]
    set patch [expr {max($L - 0.16, 0.17) / 2 + 0.06}]
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [expr {$x + ($k - $fingers / 2.0) * $pitch}]
    }
    set drain [list [expr {$y + 0.2}] [expr {$y + $half - 0.05}]]
    set source [list [expr {$y - $half + 0.05}] [expr {$y - 0.2}]]
    set ring_left [expr {[lindex $columns 0] - 0.57}]
    set ring_right [expr {[lindex $columns end] + 0.57}]

    # dummies and transistors, and the dummies' local interconnect
    set drains {}
    for {set i 0} {$i <= $count} {incr i} {
        set first [expr {$i * ($nf + 2)}]
        set centre [expr {([lindex $columns $first] + [lindex $columns [expr {$first + 2}]]) / 2}]
        mos [lindex $names [expr {min($i, $count - 1)}]]_dummy$i $model $centre $y \
            [list W [expr {2 * $width}] L $L nf 2] guard 0 viagate 0
        set middle [lindex $columns [expr {$first + 1}]]
        set reach [expr {$pitch / 2 + 0.165}]
        rect li [expr {$middle - 0.085}] [expr {$bottom - 0.085}] [expr {$middle + 0.085}] [expr {$top + 0.085}]
        rect li [expr {$middle - $reach}] [expr {$bottom - 0.085}] \
            [expr {$middle + ($L < 0.26 ? 0.085 : $reach)}] [expr {$bottom + 0.085}]
        rect li [expr {$middle - ($L < 0.26 ? 0.085 : $reach)}] [expr {$top - 0.085}] \
            [expr {$middle + $reach}] [expr {$top + 0.085}]
        if {$i == $count} break

        set name [lindex $names $i]
        set start [expr {$first + 2}]
        set own [lrange $columns $start [expr {$start + $nf}]]
        set centre [expr {([lindex $own 0] + [lindex $own end]) / 2}]
        mos $name $model $centre $y $size guard 0
        for {set k 1} {$k < $nf} {incr k 2} {lappend drains [expr {$start + $k}]}

        # gate bars along both contact rows to a connector outside the ring
        set gate_first [expr {[lindex $own 0] + $pitch / 2 - $patch}]
        set gate_last [expr {[lindex $own end] - $pitch / 2 + $patch}]
        if {$i == 0} {
            set connector [list [expr {$ring_left - 0.75}] [expr {$ring_left - 0.45}]]
            set span [list [lindex $connector 0] $gate_last]
        } else {
            set connector [list [expr {$ring_right + 0.45}] [expr {$ring_right + 0.75}]]
            set span [list $gate_first [lindex $connector 1]]
        }
        rect m1 [lindex $span 0] [expr {$top - 0.115}] [lindex $span 1] [expr {$top + 0.33}]
        rect m1 [lindex $span 0] [expr {$bottom - 0.33}] [lindex $span 1] [expr {$bottom + 0.115}]
        rect m1 [lindex $connector 0] [expr {$bottom - 0.33}] [lindex $connector 1] [expr {$top + 0.33}]

        set strap [list [expr {[lindex $own 1] - 0.2}] [expr {[lindex $own end-1] + 0.2}]]
        rect m2 [lindex $strap 0] [lindex $drain 0] [lindex $strap 1] [lindex $drain 1]
        set geometry [dict create x $centre y $y columns [lrange $own 1 end] pitch $pitch half $half \
            top $top bottom $bottom ring_x [expr {$ring_right - $centre}]]
        dict set parts $name [dict create geometry $geometry spot [lindex $own [expr {$nf / 2}]] \
            wires [dict create drain $drain source $source gate $connector]]
    }

    # columns onto the straps
    for {set k 0} {$k <= $fingers} {incr k} {
        column_via [lindex $columns $k] {*}[expr {$k in $drains ? $drain : $source}]
    }
    rect m2 [expr {[lindex $columns 0] - 0.2}] [lindex $source 0] [expr {$ring_right + 0.19}] [lindex $source 1]

    # guard ring, tied to the source strap on its right-hand side
    box values [snapped $ring_left]um [snapped [expr {$bottom - 0.51}]]um \
        [snapped $ring_right]um [snapped [expr {$top + 0.51}]]um
    sky130::subconn_guard_draw
    via mcon [expr {$ring_right - 0.085}] [expr {$y - $half + 0.1}] [expr {$ring_right + 0.085}] [expr {$y + $half - 0.1}]
    column_via $ring_right {*}$source
    return [list [expr {$ring_left - 0.9}] [expr {$ring_right + 0.9}]]
}

# Rows are filled left to right from the global cursor at the global row_y.
proc place {name model size args} {
    global cursor row_y
    lassign [reach $model $size] before after
    set x [snapped [expr {$cursor + $before}] 0.01]
    set cursor [expr {$x + $after + 0.6}]
    return [transistor $name $model $x $row_y $size {*}$args]
}

proc place_resistor {name model size args} {
    global cursor row_y
    set shape [res_geometry $model 0 0 [dict get $size L]]
    set x [snapped [expr {$cursor + [dict get $shape ring_x] + 0.8}] 0.01]
    set cursor [expr {$x + [dict get $shape ring_x] + 1.2}]
    return [resistor $name $model $x $row_y $size {*}$args]
}

proc place_matched {names model size} {
    global cursor row_y
    dict with size {}
    set half [expr {([llength $names] * ($nf + 2) + 2) * (2 * max($L / 2.0, 0.095) + 0.29) / 2 + 1.6}]
    set x [snapped [expr {$cursor + $half}] 0.01]
    set cursor [expr {$x + $half + 0.6}]
    return [matched $names $model $x $row_y $size]
}

# A metal 3 trunk at x through the net's track in every channel that has one
set trunks [dict create]

proc trunk {net x channels} {
    global trunks
    set ys {}
    foreach lanes $channels {
        if {[dict exists $lanes $net]} {lappend ys [dict get $lanes $net]}
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    foreach y $ys {
        cut via3 $x $y
        land $net $y $x
    }
    dict set trunks $net [list $x [lindex $ys 0] [lindex $ys end]]
}

# port labels on a trunk, or on a track's end at x
proc trunk_pin {net} {
    global trunks
    lassign [dict get $trunks $net] x low high
    pin $net m3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
}

proc edge_pin {net lanes x} {
    set y [dict get $lanes $net]
    pin $net m4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
}

# A MIM unit centred at x y. Its top plate leaves on a metal 4 stub down to
# a via 3 that keeps 1.34 um of metal 3 clearance from the MIM (capm.11) and
# drops in metal 3 to the top net's track; its bottom plate takes a metal 3
# riser from the bottom net's track.
proc mim {name x y size top bottom lanes} {
    device $name sky130_fd_pr__cap_mim_m3_1 $x $y w [dict get $size W] l [dict get $size L]
    set reach [expr {[dict get $size L] / 2.0}]
    set stub [expr {$y - $reach - 1.7}]
    set at [expr {$x - 0.5}]
    set track [dict get $lanes $top]
    rect m4 [expr {$at - 0.22}] $stub [expr {$at + 0.22}] [expr {$y - $reach + 0.7}]
    cut via3 $at $stub
    rect m3 [expr {$at - 0.22}] $track [expr {$at + 0.22}] $stub
    cut via3 $at $track
    land $top $track $at

    set at [expr {$x - [dict get $size W] / 4.0}]
    set track [dict get $lanes $bottom]
    rect m3 [expr {$at - 0.22}] $track [expr {$at + 0.22}] [expr {$y - $reach + 0.3}]
    cut via3 $at $track
    land $bottom $track $at
}

# Every metal from one layer to another over one rectangle, joined by cut
# arrays inset so that each metal is exactly the rectangle. Magic's
# resistance extraction lumps one array into one node, so the cuts are laid
# as arrays at most 2 um long along the rectangle's length, which keeps the
# vertical current spread along it. Via 4 needs the rectangle at least 1.8 um
# across.
proc plate {from to x1 y1 x2 y2} {
    set metals {m1 m2 m3 m4 m5}
    set first [lsearch $metals $from]
    set last [lsearch $metals $to]
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] left bottom right top
    foreach layer [lrange $metals $first $last] {rect $layer $left $bottom $right $top}
    set across [expr {$right - $left >= $top - $bottom}]
    set length [expr {$across ? $right - $left : $top - $bottom}]
    set pieces [expr {max(1, int(ceil(($length - 0.5) / 2.5)))}]
    set step [expr {$length / double($pieces)}]
    foreach cut [lrange {via1 via2 via3 via4} $first [expr {$last - 1}]] {
        set inset [expr {$cut eq "via4" ? 0.31 : 0.06}]
        for {set piece 0} {$piece < $pieces} {incr piece} {
            set low [expr {($across ? $left : $bottom) + $piece * $step + ($piece ? 0.25 : $inset)}]
            set high [expr {($across ? $left : $bottom) + ($piece + 1) * $step - ($piece < $pieces - 1 ? 0.25 : $inset)}]
            if {$across} {
                via $cut $low [expr {$bottom + $inset}] $high [expr {$top - $inset}]
            } else {
                via $cut [expr {$left + $inset}] $low [expr {$right - $inset}] $high
            }
        }
    }
}

# Via 2 arrays from a wired transistor's strap (drain or source) up to metal 3,
# between its first and last columns. Returns the x span of the metal 3.
proc strap_up {geometry wires terminal} {
    set columns [dict get $geometry columns]
    lassign [dict get $wires $terminal] low high
    set left [expr {[lindex $columns 0] + 0.2}]
    set right [expr {[lindex $columns end] - 0.2}]
    via via2 $left [expr {$low + 0.08}] $right [expr {$high - 0.08}]
    return [list [expr {$left - 0.06}] [expr {$right + 0.06}]]
}

# guard ring tied to the source strap along its right-hand side, for a body
# on the source net
proc ring_to_source {geometry wires} {
    dict with geometry {}
    set ring [expr {$x + $ring_x}]
    lassign [dict get $wires source] low high
    via mcon [expr {$ring - 0.085}] [expr {$y - $half + 0.1}] [expr {$ring + 0.085}] [expr {$y + $half - 0.1}]
    column_via $ring $low $high
    rect m2 [lindex $columns end] $low [expr {$ring + 0.19}] $high
}

# Spans at most longest um long, gap um apart, from x1 to x2. Magic's
# resistance extraction takes one contact area as one node at one point, so
# long rows of cuts are drawn in such pieces.
proc pieces {x1 x2 {longest 2.0} {gap 0.3}} {
    set count [expr {max(1, int(ceil(($x2 - $x1 + $gap) / ($longest + $gap))))}]
    set step [expr {($x2 - $x1 + $gap) / $count}]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set left [expr {$x1 + $k * $step}]
        lappend result [list $left [expr {$left + $step - $gap}]]
    }
    return $result
}

# a p-tap stripe from x1 to x2 between y and y + 0.17, under metal 1
proc tap_stripe {x1 x2 y} {
    set top [expr {$y + 0.17}]
    set last {}
    foreach piece [pieces $x1 $x2] {
        lassign $piece left right
        box values [snapped $left]um [snapped $y]um [snapped $right]um [snapped $top]um
        sky130::subconn_draw
        via mcon $left $y $right $top
        if {$last ne {}} {
            box values [snapped $last]um [snapped $y]um [snapped $left]um [snapped $top]um
            paint psd
        }
        set last $right
    }
    rect li [expr {$x1 - 0.06}] [expr {$y - 0.06}] [expr {$x2 + 0.06}] [expr {$top + 0.06}]
    rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.06}] [expr {$x2 + 0.06}] [expr {$top + 0.06}]
}

# contacts in pieces from metal 1 down to a guard ring's side at y
proc ring_side {x1 x2 y} {
    foreach piece [pieces $x1 $x2] {
        lassign $piece left right
        via mcon $left [expr {$y - 0.085}] $right [expr {$y + 0.085}]
    }
    rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.145}] [expr {$x2 + 0.06}] [expr {$y + 0.145}]
}

# metal 1 patches at the right-hand corners of a guard ring, joining the
# rows of cuts on its top and bottom sides to the right-hand column
proc ring_corners {geometry} {
    dict with geometry {}
    set right [expr {$x + $ring_x}]
    foreach side [list [expr {$y - $ring_y}] [expr {$y + $ring_y}]] {
        rect m1 [expr {$right - 1.0}] [expr {$side - 0.115}] [expr {$right + 0.1}] [expr {$side + 0.115}]
    }
}

# Via 1 and via 2 arrays over a resistor's top or bottom end, up to metal 3.
# The arrays keep margin from the end's inner edge, so that a tie on the guard
# ring at mid height clears them. Returns the y span of the metal 3.
proc end_up {geometry end {margin 0}} {
    lassign [dict get $geometry $end] left bottom right top
    if {$end eq "top"} {
        set bottom [expr {$bottom + $margin}]
    } else {
        set top [expr {$top - $margin}]
    }
    via via1 $left $bottom $right $top
    via via2 $left $bottom $right $top
    return [list [expr {$bottom - 0.06}] [expr {$top + 0.06}]]
}

# a stack of single cuts from metal 1 on a guard ring at x y up to metal 4,
# with metal 3 enough for its minimum area
proc ring_tap {x y} {
    stack m1 m4 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.22}] [expr {$y - 0.3}] [expr {$x + 0.22}] [expr {$y + 0.3}]
}
