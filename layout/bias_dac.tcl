source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] dac_array.tcl]
start bias_dac

# sizes, as in the schematic (the unit sources are in dac_array.tcl)
set MK {W 2 L 4 nf 1}
set MSOFF {W 4 L 0.15 nf 1}
set MS {{W 1 L 0.15 nf 1} {W 1 L 0.15 nf 1} {W 2 L 0.15 nf 1} {W 4 L 0.15 nf 1} {W 8 L 0.15 nf 1} {W 16 L 0.15 nf 1}}
set MSHALF {W 1 L 0.15 nf 1}
set MEN {W 0.5 L 0.15 nf 1}
set MEP {W 1 L 0.15 nf 1}
set MPD {W 80 L 0.5 nf 8}
set MPB {W 400 L 0.5 nf 40}
set MPBS {W 160 L 0.15 nf 16}
set MPR {W 400 L 0.5 nf 40}
set MPRS {W 160 L 0.15 nf 16}
set MPC {W 4 L 0.5 nf 1}
set MQ {W 8 L 0.5 nf 1}
set MH {W 8 L 0.5 nf 1}
set MR {W 64 L 0.18 nf 16}
set MRC {W 80 L 0.15 nf 8}
set MC {W 2 L 0.15 nf 1}
set MBD {W 4 L 0.5 nf 1}
set RBD {L 2.6}
set RIN {L 1}
set RX {L 75}
set MIM {W 30 L 30}
set caps {CREF VNREF CVB VB CCAS VCAS CBUF1 VBUF CBUF2 VBUF}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set poly sky130_fd_pr__res_high_po_1p41
set wide sky130_fd_pr__res_high_po_5p73

# Floor plan, bottom up: the unit array with its output trunks on the right;
# the NMOS row (bias devices over the array, steering switches and the code
# inverters' NMOS right of the trunks) under its channel; the PMOS mirror row under its channel; a channel for
# the capacitors and the MIM row. Trunks on the right join the channels.
# The mirror's heavy terminals (about 2 mA each) leave on plates over their
# straps instead of risers: PB, RP and XR on metal 4 bridges between
# neighbours, VB on metal 5 from MPBS down to MRC, VDD on metal 5 from a bar
# over the PMOS row down onto MPB and MPR, and the VSS and IREP ports on
# MR's and MPRS's own plates.
set bridged {{XMR drain} {XMRC source} {XMPB drain} {XMPBS source} {XMPR drain} {XMPRS source} {XMPRS drain}}

# plate over the drain (upper) or source (lower) strap of a placed
# transistor, clear of the source riser where that crosses the drain strap
proc strap_plate {name terminal to} {
    global parts
    set part [dict get $parts $name]
    set geometry [dict get $part geometry]
    set columns [dict get $geometry columns]
    lassign [dict get [dict get $part wires] $terminal] low high
    set left [expr {[lindex $columns 0] - 0.15}]
    if {$terminal eq "drain"} {set left [expr {max($left, [dict get $part spot] + 0.67)}]}
    set right [expr {[lindex $columns end] + 0.15}]
    plate m2 $to $left [expr {$low + 0.05}] $right [expr {$high - 0.05}]
    return [list $left [expr {$low + 0.05}] $right [expr {$high - 0.05}]]
}

# metal 4 bridge from one transistor's drain plate to the next one's source
# plate, down through the gap between their guard rings
proc bridge {from to} {
    global parts
    lassign $from - low_a right_a high_a
    lassign $to left_b low_b - high_b
    set x [expr {$right_a + 1.0}]
    rect m4 [expr {$right_a - 0.5}] $low_a [expr {$x + 1.2}] $high_a
    rect m4 $x [expr {min($low_a, $low_b)}] [expr {$x + 1.2}] [expr {max($high_a, $high_b)}]
    rect m4 $x $low_b [expr {$left_b + 0.5}] $high_b
}

set array [dac_array 0 0]
lassign [dict get $array outline] - - array_right array_top

# NMOS row
set tallest [dict get [mos_geometry $nfet 0 0 [lindex $MS 5]] ring_y]
set row_y [expr {$array_top + $tallest + 1.5}]
set lanes_b [channel [expr {$row_y + $tallest + 1.4}] {VSS VNREF IREF XR VB VCAS XT VBUF SB QP CAL_EN ENB SUM VDD
    GOFF G0 G1 G2 G3 G4 G5 GHALF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5}]

set cursor 0
set rin [place_resistor XRIN $poly $RIN viagr 100]
tie_resistor $rin top IREF $lanes_b -0.4
tie_resistor $rin bottom VNREF $lanes_b 0.4
tie_resistor $rin body VSS $lanes_b

for {set unit 0} {$unit < 8} {incr unit} {
    place XMK$unit $nfet $MK viagr 100
    tie XMK$unit drain QP $lanes_b
    tie XMK$unit gate VNREF $lanes_b
    tie XMK$unit source VSS $lanes_b
    tie XMK$unit body VSS $lanes_b
}

foreach {name size drain gate source} [list \
        XMBD $MBD VBUF VBUF SB XMC $MC VCAS VCAS XT XMR $MR XR VB VSS \
        XMRC $MRC VB VCAS XR XMEN $MEN ENB CAL_EN VSS] {
    place $name $nfet $size viagr 100
    foreach terminal {drain gate source} net [list $drain $gate $source] {
        if {[list $name $terminal] ni $bridged} {tie $name $terminal $net $lanes_b}
    }
    tie $name body VSS $lanes_b
}

# MR's source plate carries the VSS port; XR bridges to MRC, whose drain plate takes VB on metal 5
set vss_plate [strap_plate XMR source m4]
bridge [strap_plate XMR drain m4] [strap_plate XMRC source m4]
set vb_low [strap_plate XMRC drain m5]

# steering switches and inverters, right of the array's trunks
set cursor [expr {$array_right + 1.0}]
set switches [list XMSOFF $MSOFF SUM VDD GOFF XMSHALF $MSHALF SUM ENB GHALF XMXHALF $MSHALF VDD CAL_EN GHALF]
foreach bit {0 1 2 3 4 5} {
    lappend switches XMS$bit [lindex $MS $bit] SUM CODE$bit G$bit XMX$bit [lindex $MS $bit] VDD CODEB$bit G$bit
}
foreach bit {0 1 2 3 4 5} {
    lappend switches XMIN$bit $MEN CODEB$bit CODE$bit VSS
}
foreach {name size drain gate source} $switches {
    place $name $nfet $size viagr 100
    tie $name drain $drain $lanes_b
    tie $name gate $gate $lanes_b
    tie $name source $source $lanes_b
    tie $name body VSS $lanes_b
}
set right_end $cursor

# array outputs, VNREF and VSS up to the channel
foreach net {GOFF G0 G1 G2 G3 G4 G5 GHALF} {
    lassign [dict get $array $net] x - high
    set y [dict get $lanes_b $net]
    rect m3 [expr {$x - 0.2}] [expr {$high - 0.5}] [expr {$x + 0.2}] $y
    cut via3 $x $y
    land $net $y $x
}
lassign [dict get $array VNREF] x - high
cut via1 $x [expr {$high - 0.2}]
riser $x [expr {$high - 0.2}] [dict get $lanes_b VNREF]
land VNREF [dict get $lanes_b VNREF] $x
lassign [dict get $array VSS] x - high
cut via1 $x [expr {$high - 0.2}]
riser $x [expr {$high - 0.2}] [dict get $lanes_b VSS]
land VSS [dict get $lanes_b VSS] $x

# PMOS row
set tallest [dict get [mos_geometry $pfet 0 0 $MPB] ring_y]
set row_y [expr {[dict get $lanes_b CODEB5] + $tallest + 1.5}]
set lanes_c [channel [expr {$row_y + $tallest + 1.4}] {VDD SUM PB VB VSS RP IREP ENB CAL_EN VCAS QP VBUF
    CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5}]

set cursor 0
foreach {name size drain gate source} [list \
        XMEP $MEP ENB CAL_EN VDD XMPD $MPD SUM SUM VDD XMPB $MPB PB SUM VDD XMPBS $MPBS VB VSS PB \
        XMPR $MPR RP SUM VDD XMPRS $MPRS IREP ENB RP XMPC $MPC VCAS QP VDD XMQ $MQ QP QP VDD \
        XMH $MH VBUF QP VDD XMIP0 $MEP CODEB0 CODE0 VDD XMIP1 $MEP CODEB1 CODE1 VDD \
        XMIP2 $MEP CODEB2 CODE2 VDD XMIP3 $MEP CODEB3 CODE3 VDD XMIP4 $MEP CODEB4 CODE4 VDD \
        XMIP5 $MEP CODEB5 CODE5 VDD] {
    place $name $pfet $size viagr 100
    foreach terminal {drain gate source} net [list $drain $gate $source] {
        if {[list $name $terminal] ni $bridged} {tie $name $terminal $net $lanes_c}
    }
    tie $name body VDD $lanes_c
}

# mirror plates and bridges
set vdd_b [strap_plate XMPB source m5]
bridge [strap_plate XMPB drain m4] [strap_plate XMPBS source m4]
set vb_high [strap_plate XMPBS drain m5]
set vdd_r [strap_plate XMPR source m5]
bridge [strap_plate XMPR drain m4] [strap_plate XMPRS source m4]
set irep_plate [strap_plate XMPRS drain m4]

# VB on metal 5, down from MPBS, along under the PMOS row and down onto MRC
lassign $vb_high left - right top
set middle [expr {($left + $right) / 2}]
lassign $vb_low left_c low_c right_c high_c
set turn [expr {$row_y - [dict get [mos_geometry $pfet 0 0 $MPB] ring_y] - 2.5}]
set centre_c [expr {($left_c + $right_c) / 2}]
rect m5 [expr {$middle - 1.0}] [expr {$turn - 1.0}] [expr {$middle + 1.0}] $top
rect m5 [expr {min($middle, $centre_c) - 1.0}] [expr {$turn - 1.0}] [expr {max($middle, $centre_c) + 1.0}] [expr {$turn + 1.0}]
rect m5 [expr {$centre_c - 1.0}] $low_c [expr {$centre_c + 1.0}] [expr {$turn + 1.0}]

# VDD on a metal 5 bar over the PMOS row, down onto MPB's and MPR's source plates
set bar [expr {$row_y + [dict get [mos_geometry $pfet 0 0 $MPB] ring_y] + 1.0}]
lassign $vdd_b bar_left low_b right_b -
lassign $vdd_r left_r low_r bar_right -
rect m5 $bar_left $low_b $right_b [expr {$bar + 3.0}]
rect m5 $left_r $low_r $bar_right [expr {$bar + 3.0}]
rect m5 $bar_left $bar $bar_right [expr {$bar + 3.0}]

# capacitors: top plates on metal 4 stubs, bottom plates joined on metal 3
set lanes_d [channel [expr {[dict get $lanes_c CODEB5] + 1.0}] {VSS VNREF VB VCAS VBUF SB}]
set cap_y [expr {[dict get $lanes_d VBUF] + 17.8}]
set cap_x 16
foreach {name net} $caps {
    mim X$name $cap_x $cap_y $MIM $net VSS $lanes_d
    set cap_x [expr {$cap_x + 32}]
}
rect m3 0.07 [expr {$cap_y - 15.2}] [expr {$cap_x - 16.07}] [expr {$cap_y + 15.2}]

# MBD's degeneration right of the capacitors: 25 units in one guard ring,
# five columns of five, in series up the first column, down the second and
# so on, each unit's end joined to the next on metal 1. The chain starts on
# SB at the foot of the first column and ends on VSS at the head of the last.
set pitch_x 6.21
set pitch_y 7.28
set grid_x [snapped [expr {$cap_x - 16 + 2.5 + 2 * $pitch_x + 3.43}] 0.01]
set grid_y [snapped [expr {[dict get $lanes_c CODEB5] + 1.2 + 2 * $pitch_y + 3.945}] 0.01]
device XRBD $wide $grid_x $grid_y l [dict get $RBD L] nx 5 m 5 viagr 100
set chain {}
for {set column 0} {$column < 5} {incr column} {
    for {set step 0} {$step < 5} {incr step} {
        set row [expr {$column % 2 ? 4 - $step : $step}]
        lappend chain [res_geometry $wide [expr {$grid_x + ($column - 2) * $pitch_x}] \
            [expr {$grid_y + ($row - 2) * $pitch_y}] [dict get $RBD L]]
    }
}
for {set unit 0} {$unit < 24} {incr unit} {
    set this [lindex $chain $unit]
    set next [lindex $chain [expr {$unit + 1}]]
    set column [expr {$unit / 5}]
    if {$unit % 5 == 4} {
        # across to the next column, at the head or the foot
        set end [expr {$column % 2 ? "bottom" : "top"}]
        lassign [dict get $this $end] x1 y1 - y2
        lassign [dict get $next $end] - - x2 -
        rect m1 $x1 $y1 $x2 $y2
    } else {
        # up or down to the next unit in the column
        set lower [expr {$column % 2 ? $next : $this}]
        set upper [expr {$column % 2 ? $this : $next}]
        lassign [dict get $lower top] x1 y1 x2 -
        lassign [dict get $upper bottom] - - - y2
        rect m1 $x1 $y1 $x2 $y2
    }
}
lassign [dict get [lindex $chain 0] bottom] x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2}]
cut via1 $x [expr {($y1 + $y2) / 2}]
riser $x [expr {($y1 + $y2) / 2}] [dict get $lanes_d SB]
land SB [dict get $lanes_d SB] $x
lassign [dict get [lindex $chain end] top] x1 y1 x2 y2
set x [expr {($x1 + $x2) / 2}]
cut via1 $x [expr {($y1 + $y2) / 2}]
riser $x [expr {($y1 + $y2) / 2}] [dict get $lanes_d VSS]
land VSS [dict get $lanes_d VSS] $x
set x [expr {$grid_x + 2 * $pitch_x + [dict get [lindex $chain 0] ring_x]}]
set y [expr {$grid_y - 2 * $pitch_y}]
cut via1 $x $y
riser $x $y [dict get $lanes_d VSS]
land VSS [dict get $lanes_d VSS] $x

# trunks
set x [expr {max($right_end, $grid_x + 17.0) + 1.0}]
foreach net {VDD VSS SUM ENB CAL_EN VB VCAS QP VBUF SB VNREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
        CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5} {
    trunk $net $x [list $lanes_b $lanes_c $lanes_d]
    set x [expr {$x + 0.8}]
}

# RX stands alone right of the trunks, because its body is taller than any row
set shape [res_geometry $poly 0 0 [dict get $RX L]]
set rx_x [snapped [expr {$x + [dict get $shape ring_x] + 0.8}] 0.01]
set rx_y [snapped [expr {[lindex [dict get $array outline] 1] + [dict get $shape ring_y] + 0.1}] 0.01]
set rx [resistor XRX $poly $rx_x $rx_y $RX viagr 100]
tie_resistor $rx top XT $lanes_b -0.4
tie_resistor $rx bottom VSS $lanes_b 0.4
tie_resistor $rx body VSS $lanes_b
set edge [expr {$rx_x + [dict get $shape ring_x] + 1.5}]
foreach net {IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5} {land $net [dict get $lanes_b $net] $edge}
draw_tracks

# ports, in the schematic's order
set middle [expr {($bar_left + $bar_right) / 2}]
pin VDD m5 [expr {$middle - 1.0}] $bar [expr {$middle + 1.0}] [expr {$bar + 3.0}]
lassign $vss_plate left low right high
pin VSS m4 [expr {($left + $right) / 2 - 0.8}] $low [expr {($left + $right) / 2 + 0.8}] $high
edge_pin IREF $lanes_b $edge
foreach bit {0 1 2 3 4 5} {edge_pin CODE$bit $lanes_b $edge}
trunk_pin CAL_EN
trunk_pin VB
trunk_pin VCAS
trunk_pin VNREF
trunk_pin VBUF
lassign $irep_plate left low right high
pin IREP m4 $left $low $right $high

finish bias_dac
quit -noprompt
