source layout/bias_array.tcl
file mkdir build/layout
cd build/layout
# Delete the cells of an earlier run, because load reads a cell from this folder and the script would draw over it.
file delete {*}[glob -nocomplain *.mag]

proc um {value} {
    format %.3fum $value
}

proc draw_rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc draw_via {kind x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::${kind}_draw
}

proc draw_tap {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::subconn_draw
}

proc draw_mcon {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::mcon_draw
}

proc draw_device {name type parameters} {
    load $name -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $parameters]
}

proc place_cell {name x y {orientation 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $name $orientation child 0 0
}

proc draw_port {name layer x1 y1 x2 y2} {
    draw_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc cell_size {cell} {
    load $cell -silent
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    list [magic::i2u [expr {$x2 - $x1}]] [magic::i2u [expr {$y2 - $y1}]]
}

# Pin rectangle and layer of a port of a subcell, in the subcell's own microns.
proc find_pin {cell name} {
    load $cell -silent
    findlabel $name
    set area [lmap value [box values] {magic::i2u $value}]
    select area
    set layer [lindex [what -list] 0 0]
    select clear
    return [list {*}$area $layer]
}

# DEVICES
draw_device knivel_core_island sky130_fd_pr__nfet_01v8 {w 3 l 0.3 nf 6 guard 0}
draw_device knivel_core_pair sky130_fd_pr__nfet_01v8 {w 3 l 0.3 nf 2 guard 0}
draw_device knivel_core_segment sky130_fd_pr__res_high_po_1p41 {w 1.41 l 3.13 guard 0}
# Draw RSOURCE at L = 0.51 because the kit draws L = 0.5 as 0.34 um of resistor body, which Magic's rule P+ poly.1a refuses.
draw_device knivel_core_source sky130_fd_pr__res_high_po_5p73 {w 5.73 l 0.51 guard 0}
draw_device knivel_core_rbias sky130_fd_pr__res_high_po_0p35 {w 0.35 l 49.4 guard 0}
bias_array
set bias_pins [dict create]
foreach name {VDD VSS B0 B1 B2 B3 B4 HALF VBIAS VCAS NREF} {
    dict set bias_pins $name [find_pin knivel_core_bias $name]
}
lassign [cell_size knivel_core_bias] bias_width bias_height

# FLOORPLAN
# Island offsets count from the island's centre.
set finger 0.59
set overhang 0.145
set gap 0.97
set island_half [expr {3 * $finger}]
set pair_half [expr {$finger + $overhang}]
set pitch [expr {2 * ($island_half + $overhang) + $gap}]
set gate_left [expr {$finger / 2 - $island_half - 0.145}]
set strip [expr {$island_half + 0.13}]
set strap_left [expr {$island_half + 0.33}]
set strap_right [expr {$island_half + 0.63}]
set row2 4.5
set replica 4
set islands {}
for {set i 0} {$i < 9} {incr i} {
    lappend islands [expr {$i * $pitch}]
}
set first [lindex $islands 0]
set last [lindex $islands end]
set before [lindex $islands [expr {$replica - 1}]]
set after [lindex $islands [expr {$replica + 1}]]
set replica_x [lindex $islands $replica]
set dummy_offset [expr {$island_half + $overhang + $gap + $pair_half}]
set dummy_left [expr {$first - $dummy_offset}]
set dummy_right [expr {$last + $dummy_offset}]
set diode [expr {$dummy_right + 2 * $pair_half + $gap}]
set diode_gate [expr {$diode - $finger / 2}]
set ring_left [expr {$dummy_left - $pair_half - 0.895}]
set ring_right [expr {$diode + $pair_half + 0.485}]
set ring_bottom -3.17
set ring_top 7.4
set bank 12.0
set left [expr {$replica_x - 27.0}]
set right_strap [expr {$last + $strip}]
set top 16.6
set bottom [expr {$top - $bias_width}]
set rbias_y -4.3
set rbias_left [expr {$replica_x - 25.9}]
set rbias_right [expr {$replica_x + 25.9}]

# lanes east of the ring
set east [expr {$ring_right + 0.17}]
set lanes [dict create]
foreach {name offset} {VCAS 1.25 NREF 2.7 VBIAS 3.2 VDD 3.7 VSS 4.4} {
    dict set lanes $name [expr {$east + $offset}]
}
set bias_left [expr {$east + 5.9}]
set bias_x [expr {$bias_left + $bias_height}]
set bias_y $top

# The bias cell is mirrored about its diagonal, so that its top edge with the bias pins faces the core
# and its bottom edge with the code pins lies on the right edge.
load knivel_core -silent
place_cell knivel_core_bias $bias_x $bias_y 90h

# TRANSISTOR ROWS
foreach x $islands {
    place_cell knivel_core_island $x 0
    place_cell knivel_core_island $x $row2
}
foreach x [list $dummy_left $dummy_right] {
    foreach y [list 0 $row2] {
        place_cell knivel_core_pair $x $y
        draw_rect m1 [expr {$x - $pair_half}] [expr {$y - 1.89}] [expr {$x + $pair_half}] [expr {$y + 1.89}]
    }
}
place_cell knivel_core_pair $diode 0

# island straps
for {set i 0} {$i < 9} {incr i} {
    set x [lindex $islands $i]
    set core [expr {$i != $replica}]
    foreach k {0 2 4 6} {
        set xs [expr {$x - $island_half + $finger * $k}]
        draw_via via1 [expr {$xs - 0.13}] -1.45 [expr {$xs + 0.13}] -0.15
        draw_via via1 [expr {$xs - 0.13}] [expr {$row2 - 1.45}] [expr {$xs + 0.13}] [expr {$row2 - 0.15}]
        draw_rect m2 [expr {$xs - 0.15}] 2.05 [expr {$xs + 0.15}] [expr {$row2 - 0.1}]
        draw_via via3 [expr {$xs - 0.2}] -1.05 [expr {$xs + 0.2}] -0.65
        if {$core} {
            draw_via via2 [expr {$xs - 0.2}] [expr {$row2 + 0.35}] [expr {$xs + 0.2}] [expr {$row2 + 1.35}]
        }
    }
    foreach k {1 3 5} {
        set xd [expr {$x - $island_half + $finger * $k}]
        draw_via via1 [expr {$xd - 0.13}] 0.15 [expr {$xd + 0.13}] 1.45
        draw_via via1 [expr {$xd - 0.13}] [expr {$row2 + 0.15}] [expr {$xd + 0.13}] [expr {$row2 + 1.45}]
        draw_rect m2 [expr {$xd - 0.15}] 0.1 [expr {$xd + 0.15}] 2.45
        draw_via via3 [expr {$xd - 0.2}] [expr {$row2 + 0.6}] [expr {$xd + 0.2}] [expr {$row2 + 1.0}]
        if {$core} {
            draw_via via2 [expr {$xd - 0.2}] -1.35 [expr {$xd + 0.2}] -0.35
            draw_via via2 [expr {$xd - 0.14}] 0.3 [expr {$xd + 0.14}] 1.35
        }
    }
    draw_rect m2 [expr {$x - $strip}] -1.5 [expr {$x + $strip}] -0.1
    draw_rect m2 [expr {$x - $strip - 0.02}] 2.05 [expr {$x + $strip + 0.02}] 2.45
    draw_rect m2 [expr {$x - $strip}] [expr {$row2 + 0.1}] [expr {$x + $strip}] [expr {$row2 + 1.5}]
    draw_rect m1 [expr {$x + $strap_left}] [expr {$row2 - 1.89}] [expr {$x + $strap_right}] [expr {$row2 + 2.45}]
    if {$i == 0 || $i == $replica + 1} {
        draw_rect m1 [expr {$x + $strap_left}] -2.45 [expr {$x + $strap_right}] 1.89
    } elseif {!$core} {
        draw_rect m1 [expr {$x + $gate_left}] -1.89 [expr {$x + $strap_right}] -1.66
        draw_rect m1 [expr {$x + $gate_left}] 1.66 [expr {$x + $strap_right}] 1.89
        draw_rect m1 [expr {$x + $strap_left}] -3.6 [expr {$x + $strap_right}] 1.89
    }
}

# gate ladders
foreach {from to} [list $first $before $after $last] {
    draw_rect m1 [expr {$from + $gate_left}] -2.45 [expr {$to + $strap_right}] -1.66
    draw_rect m1 [expr {$from + $gate_left}] 1.66 [expr {$to + $strap_right}] 1.89
}
draw_rect m1 [expr {$first + $gate_left}] [expr {$row2 - 1.89}] [expr {$last + $strap_right}] [expr {$row2 - 1.66}]
draw_rect m1 [expr {$first + $gate_left}] [expr {$row2 + 1.66}] [expr {$last + $strap_right}] [expr {$row2 + 2.45}]

# STRAPS
draw_rect m3 $left -1.5 $right_strap -0.2
draw_rect m3 [expr {$first - $strip}] 0.15 $right_strap 1.5
draw_rect m3 $left [expr {$row2 + 0.1}] $right_strap [expr {$row2 + 1.5}]
draw_rect m4 $left -1.55 $right_strap 1.45
draw_rect m4 $left 2.4 $right_strap [expr {$row2 + 2.6}]

# gate of M1 across the replica, and out to the left edge
set bridge_left [expr {$before + 0.6}]
set bridge_right [expr {$after - 0.9}]
foreach x [list $bridge_left $bridge_right] {
    draw_via via1 $x -2.4 [expr {$x + 0.4}] -2.05
    draw_via via2 $x -2.4 [expr {$x + 0.4}] -2.05
}
draw_rect m3 $bridge_left -2.45 [expr {$bridge_right + 0.4}] -2.0
draw_rect m1 [expr {$ring_left + 0.5}] -2.75 [expr {$first + $gate_left}] -2.05
draw_via via1 [expr {$ring_left + 0.55}] -2.7 [expr {$ring_left + 1.05}] -2.1
draw_via via2 [expr {$ring_left + 0.55}] -2.7 [expr {$ring_left + 1.05}] -2.1
draw_rect m3 $left -3.05 [expr {$ring_left + 1.1}] -2.05

# SUBSTRATE RING
draw_tap $ring_left $ring_bottom [expr {$ring_right + 0.17}] [expr {$ring_bottom + 0.17}]
draw_tap $ring_left $ring_top [expr {$ring_right + 0.17}] [expr {$ring_top + 0.17}]
draw_tap $ring_left $ring_bottom [expr {$ring_left + 0.17}] [expr {$ring_top + 0.17}]
draw_tap $ring_right $ring_bottom [expr {$ring_right + 0.17}] [expr {$ring_top + 0.17}]
draw_mcon $ring_left $ring_bottom [expr {$ring_left + 0.17}] [expr {$ring_top + 0.17}]
draw_mcon $ring_right $ring_bottom [expr {$ring_right + 0.17}] [expr {$ring_top + 0.17}]
draw_mcon $ring_left $ring_top [expr {$ring_right + 0.17}] [expr {$ring_top + 0.17}]
# Leave the bottom side's metal out where the two VBIAS straps cross it, so that they stay off VSS.
set crossings [list [expr {$replica_x + $strap_left}] [expr {$replica_x + $strap_right}] \
    [expr {$diode_gate - 0.145}] [expr {$diode_gate + 0.145}]]
set from $ring_left
foreach {low high} $crossings {
    draw_mcon $from $ring_bottom [expr {$low - 0.5}] [expr {$ring_bottom + 0.17}]
    set from [expr {$high + 0.5}]
}
draw_mcon $from $ring_bottom [expr {$ring_right + 0.17}] [expr {$ring_bottom + 0.17}]

# dummies to the ring
foreach y [list 0 $row2] {
    draw_rect m1 [expr {$ring_left + 0.1}] [expr {$y - 1.0}] [expr {$dummy_left - $pair_half + 0.1}] [expr {$y + 1.0}]
    draw_via via1 [expr {$dummy_right - 0.3}] [expr {$y - 1.45}] [expr {$dummy_right + 0.3}] [expr {$y - 0.15}]
    draw_via via1 [expr {$ring_right - 0.045}] [expr {$y - 1.45}] [expr {$ring_right + 0.215}] [expr {$y - 0.15}]
    draw_rect m2 [expr {$dummy_right - 0.5}] [expr {$y - 1.5}] [expr {$ring_right + 0.2}] [expr {$y - 0.1}]
}

# VBIAS DIODE
foreach xs [list [expr {$diode - $finger}] [expr {$diode + $finger}]] {
    draw_via via1 [expr {$xs - 0.13}] -1.45 [expr {$xs + 0.13}] -0.15
}
foreach {low high} {-1.89 -1.66 1.66 1.89} {
    draw_rect m1 [expr {$diode_gate - 0.145}] $low [expr {$diode + $finger / 2 + 0.145}] $high
}
draw_rect m1 [expr {$diode - 0.115}] -1.66 [expr {$diode + 0.115}] -1.5
draw_rect m1 [expr {$diode - 0.115}] 1.5 [expr {$diode + 0.115}] 1.66
draw_rect m1 [expr {$diode_gate - 0.145}] -3.6 [expr {$diode_gate + 0.145}] -1.66

# VBIAS line
set vbias_lane [dict get $lanes VBIAS]
draw_via via1 [expr {$replica_x + $strap_left + 0.02}] -3.6 [expr {$replica_x + $strap_right - 0.02}] -3.3
draw_via via1 [expr {$diode_gate - 0.13}] -3.6 [expr {$diode_gate + 0.13}] -3.3
draw_rect m2 [expr {$replica_x + $strap_left}] -3.6 [expr {$vbias_lane + 0.4}] -3.3

# REPLICA SOURCE RESISTOR
# five above the source strap, four below
set source_upper -7.33
set source_lower -12.59
set source_pitch 6.21
foreach {y count} [list $source_upper 5 $source_lower 4] {
    for {set j 0} {$j < $count} {incr j} {
        place_cell knivel_core_source [expr {$replica_x + ($j - ($count - 1) / 2.0) * $source_pitch}] $y
    }
}
set source_left [expr {$replica_x - 2 * $source_pitch - 2.845}]
set source_right [expr {$replica_x + 2 * $source_pitch + 2.845}]
draw_rect m1 $source_left [expr {$source_lower + 0.225}] $source_right [expr {$source_upper - 0.225}]
draw_rect m1 [expr {$source_left - 0.735}] [expr {$source_upper + 1.8}] [expr {$source_right + 0.735}] [expr {$source_upper + 2.27}]
draw_rect m1 [expr {$source_left - 0.735}] [expr {$source_lower - 2.27}] [expr {$source_right + 0.735}] [expr {$source_lower - 1.8}]
foreach x [list [expr {$source_left - 0.735}] [expr {$source_right + 0.335}]] {
    draw_rect m1 $x [expr {$source_lower - 2.27}] [expr {$x + 0.4}] [expr {$ring_bottom - 0.03}]
}
draw_rect m2 [expr {$replica_x - 0.15}] [expr {$source_upper - 1.4}] [expr {$replica_x + 0.15}] -0.1
draw_via via1 [expr {$replica_x - 0.13}] [expr {$source_upper - 1.4}] [expr {$replica_x + 0.13}] [expr {$source_upper - 1.0}]

# BIAS RESISTOR
place_cell knivel_core_rbias $replica_x $rbias_y 90
draw_via via1 $rbias_left [expr {$rbias_y - 0.13}] [expr {$rbias_left + 0.4}] [expr {$rbias_y + 0.13}]
draw_rect m2 $rbias_left [expr {$rbias_y - 0.13}] [expr {$rbias_left + 0.4}] -2.1
draw_via via2 $rbias_left -2.95 [expr {$rbias_left + 0.4}] -2.15
draw_via via1 $rbias_right [expr {$rbias_y - 0.13}] [expr {$rbias_right + 0.4}] [expr {$rbias_y + 0.13}]
draw_rect m2 $rbias_right $bottom [expr {$rbias_right + 0.4}] -3.3

# RESISTOR BANK
set segments {}
for {set j 0} {$j < 27} {incr j} {
    set x [expr {$replica_x + ($j - 13) * 1.89}]
    lappend segments $x
    place_cell knivel_core_segment $x $bank
}
set pad_low [expr {$bank - 3.615}]
set pad_high [expr {$bank + 3.615}]
foreach j {1 3 5 7 9 11 14 16 18 20 22 24} {
    draw_rect m1 [expr {[lindex $segments $j] + 0.6}] [expr {$pad_low + 0.2}] [expr {[lindex $segments [expr {$j + 1}]] - 0.6}] [expr {$pad_low + 1.95}]
}
foreach j {2 4 6 8 10 15 17 19 21 23} {
    draw_rect m1 [expr {[lindex $segments $j] + 0.6}] [expr {$pad_high - 1.9}] [expr {[lindex $segments [expr {$j + 1}]] - 0.6}] [expr {$pad_high - 0.2}]
}
foreach j {12 14} {
    set x [lindex $segments $j]
    draw_via via1 [expr {$x - 0.3}] [expr {$pad_high - 1.5}] [expr {$x + 0.3}] [expr {$pad_high - 0.7}]
}
draw_rect m2 [lindex $segments 12] [expr {$pad_high - 1.55}] [lindex $segments 14] [expr {$pad_high - 0.65}]

# bank dummies
foreach j {0 26} {
    set x [lindex $segments $j]
    draw_rect m1 [expr {$x - 0.655}] $pad_low [expr {$x + 0.655}] $pad_high
}
draw_rect m1 $left [expr {$ring_top - 0.03}] [expr {$ring_left + 0.1}] [expr {$ring_top + 0.2}]
draw_rect m1 [expr {[lindex $segments 0] - 0.655}] [expr {$ring_top - 0.03}] [expr {[lindex $segments 0] + 0.655}] $pad_low
draw_rect m1 [expr {[lindex $segments 26] - 0.655}] [expr {$ring_top - 0.03}] [expr {$ring_right + 0.2}] $pad_low

# replica drain to Rrep
draw_rect m2 [expr {$replica_x - 0.15}] [expr {$row2 + 0.1}] [expr {$replica_x + 0.15}] [expr {$pad_low + 1.5}]
draw_via via1 [expr {$replica_x - 0.2}] [expr {$pad_low + 0.6}] [expr {$replica_x + 0.2}] [expr {$pad_low + 1.4}]
draw_via via2 [expr {$replica_x - 0.2}] [expr {$pad_low + 0.6}] [expr {$replica_x + 0.2}] [expr {$pad_low + 1.4}]
draw_rect m3 [expr {$replica_x - 0.25}] [expr {$pad_low + 0.6}] [expr {$replica_x + 0.25}] $top

# BIAS CELL
proc bias_pin {name} {
    global bias_pins bias_x bias_y
    lassign [dict get $bias_pins $name] x1 y1 x2 y2 layer
    list [expr {$bias_x - $y2}] [expr {$bias_y - $x2}] [expr {$bias_x - $y1}] [expr {$bias_y - $x1}] $layer
}

proc pin_y {name} {
    lassign [bias_pin $name] x1 y1 x2 y2
    expr {($y1 + $y2) / 2.0}
}

proc pin_stub {name from} {
    lassign [bias_pin $name] x1 y1 x2 y2
    set y [pin_y $name]
    draw_rect m3 $from [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

set lane [dict get $lanes NREF]
set x [lindex $segments 25]
set y [pin_y NREF]
draw_via via1 [expr {$x - 0.3}] [expr {$pad_high - 1.5}] [expr {$x + 0.3}] [expr {$pad_high - 0.7}]
draw_rect m2 [expr {$x - 0.3}] [expr {$pad_high - 1.55}] [expr {$lane + 0.4}] [expr {$pad_high - 0.65}]
draw_rect m2 $lane [expr {$y - 0.2}] [expr {$lane + 0.4}] [expr {$pad_high - 0.65}]
draw_via via2 $lane [expr {$y - 0.2}] [expr {$lane + 0.4}] [expr {$y + 0.2}]
pin_stub NREF [expr {$lane - 0.05}]

set lane [dict get $lanes VDD]
set x [lindex $segments 1]
set y [pin_y VDD]
draw_rect m1 [expr {$x - 0.3}] $pad_high [expr {$x + 0.3}] $top
draw_via via1 [expr {$x - 0.3}] [expr {$top - 0.55}] [expr {$x + 0.3}] [expr {$top - 0.05}]
draw_rect m2 [expr {$x - 0.3}] [expr {$top - 0.6}] [expr {$lane + 0.4}] $top
draw_rect m2 $lane [expr {$y - 0.2}] [expr {$lane + 0.4}] $top
draw_via via2 $lane [expr {$y - 0.2}] [expr {$lane + 0.4}] [expr {$y + 0.2}]
pin_stub VDD [expr {$lane - 0.05}]

set lane [dict get $lanes VCAS]
set vcas_y [expr {$row2 + 2.05}]
set y [pin_y VCAS]
draw_rect m1 [expr {$last + $strap_right}] $vcas_y [expr {$ring_right - 0.53}] [expr {$row2 + 2.45}]
draw_via via1 [expr {$ring_right - 0.93}] $vcas_y [expr {$ring_right - 0.53}] [expr {$row2 + 2.45}]
draw_rect m2 [expr {$ring_right - 0.93}] [expr {$vcas_y - 0.05}] [expr {$lane + 0.5}] [expr {$row2 + 2.45}]
draw_via via2 [expr {$lane + 0.05}] $vcas_y [expr {$lane + 0.45}] [expr {$row2 + 2.45}]
draw_rect m3 $lane [expr {$y - 0.2}] [expr {$lane + 0.5}] $top
pin_stub VCAS $lane

set y [pin_y VBIAS]
draw_rect m2 $vbias_lane -3.6 [expr {$vbias_lane + 0.4}] [expr {$y + 0.2}]
draw_via via2 $vbias_lane [expr {$y - 0.2}] [expr {$vbias_lane + 0.4}] [expr {$y + 0.2}]
pin_stub VBIAS [expr {$vbias_lane - 0.05}]

set lane [dict get $lanes VSS]
set y [pin_y VSS]
set strap [expr {$source_lower - 2.27}]
draw_rect m1 $source_right $strap [expr {$lane + 0.4}] [expr {$strap + 0.47}]
draw_rect m1 $lane [expr {$y - 0.2}] [expr {$lane + 0.4}] [expr {$strap + 0.47}]
draw_via via1 $lane [expr {$y - 0.2}] [expr {$lane + 0.4}] [expr {$y + 0.2}]
draw_via via2 $lane [expr {$y - 0.2}] [expr {$lane + 0.4}] [expr {$y + 0.2}]
pin_stub VSS [expr {$lane - 0.05}]

set x [lindex $segments 13]
draw_rect m1 [expr {$x - 0.3}] $pad_high [expr {$x + 0.3}] $top

# PORTS
draw_port RFG m3 $left -3.05 [expr {$left + 0.5}] -2.05
draw_port SRC m4 $left -1.55 [expr {$left + 0.5}] 1.45
draw_port OUT m4 $left 2.4 [expr {$left + 0.5}] [expr {$row2 + 2.6}]
set x [lindex $segments 1]
draw_port VDD m1 [expr {$x - 0.3}] [expr {$top - 0.5}] [expr {$x + 0.3}] $top
set x [lindex $segments 13]
draw_port VDDREP m1 [expr {$x - 0.3}] [expr {$top - 0.5}] [expr {$x + 0.3}] $top
draw_port VSS m1 $left [expr {$ring_top - 0.03}] [expr {$left + 0.5}] [expr {$ring_top + 0.2}]
foreach name {B0 B1 B2 B3 B4 HALF} {
    lassign [bias_pin $name] x1 y1 x2 y2 layer
    draw_port $name $layer $x1 $y1 $x2 $y2
}
draw_port VBIAS m2 $rbias_right $bottom [expr {$rbias_right + 0.4}] [expr {$bottom + 0.5}]
set lane [dict get $lanes VCAS]
draw_port VCAS m3 $lane [expr {$top - 0.5}] [expr {$lane + 0.5}] $top
draw_port REP m3 [expr {$replica_x - 0.25}] [expr {$top - 0.5}] [expr {$replica_x + 0.25}] $top

# OUTPUT FILES
writeall force knivel_core knivel_core_island knivel_core_pair knivel_core_segment knivel_core_source knivel_core_rbias knivel_core_bias
load knivel_core
gds write knivel_core.gds
quit -noprompt
