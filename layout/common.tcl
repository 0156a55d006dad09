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

# a cut with both of its layers grown 0.06 um round it
proc via {cut x1 y1 x2 y2} {
    set layers [dict get {mcon {li m1} via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $cut]
    foreach layer $layers {
        rect $layer [expr {min($x1, $x2) - 0.06}] [expr {min($y1, $y2) - 0.06}] \
            [expr {max($x1, $x2) + 0.06}] [expr {max($y1, $y2) + 0.06}]
    }
    rect $cut $x1 $y1 $x2 $y2
}

# metal 1 column at x down onto metal 2 between low and high
proc column_via {x low high} {
    via via1 [expr {$x - 0.13}] [expr {$low + 0.06}] [expr {$x + 0.13}] [expr {$high - 0.06}]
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
    set effective [expr {$nf > 1 ? max($L / 2.0, 0.0925) : $L / 2.0}]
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

# Metal 2 drain strap above the centre line and source strap below, across
# every column and on to the x given, and metal 1 gate bars along both contact
# rows, joined by a connector left of the guard ring. Returns the straps'
# y spans and the connector's x span.
proc wire_mos {geometry {drain_end {}} {source_end {}}} {
    dict with geometry {}
    set first [expr {[lindex $columns 0] - 0.2}]
    set last [expr {[lindex $columns end] + 0.2}]
    if {$drain_end eq {}} {set drain_end $last}
    if {$source_end eq {}} {set source_end $last}
    set drain [list [expr {$y + 0.2}] [expr {$y + $half - 0.05}]]
    set source [list [expr {$y - $half + 0.05}] [expr {$y - 0.2}]]

    set k 0
    foreach column $columns {
        column_via $column {*}[expr {$k % 2 ? $source : $drain}]
        incr k
    }
    rect m2 $first [lindex $drain 0] $drain_end [lindex $drain 1]
    rect m2 $first [lindex $source 0] $source_end [lindex $source 1]

    set left [expr {$x - $ring_x - 0.55}]
    set right [expr {[lindex $gates end] + $patch}]
    rect m1 $left [expr {$top - 0.115}] $right [expr {$top + 0.33}]
    rect m1 $left [expr {$bottom + 0.115}] $right [expr {$bottom - 0.33}]
    rect m1 $left [expr {$bottom - 0.33}] [expr {$left + 0.3}] [expr {$top + 0.33}]
    return [dict create drain $drain source $source gate [list $left [expr {$left + 0.3}]]]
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
