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

# Tap rail with its contacts, painted as the bias cell paints its rails.
proc draw_tap_rail {tap x1 y1 x2 y2} {
    draw_rect m1 $x1 $y1 $x2 $y2
    draw_rect $tap [expr {$x1 + 0.15}] [expr {$y1 + 0.03}] [expr {$x2 - 0.15}] [expr {$y2 - 0.03}]
    draw_rect ${tap}cont [expr {$x1 + 0.35}] [expr {$y1 + 0.135}] [expr {$x2 - 0.35}] [expr {$y2 - 0.135}]
    draw_rect locali [expr {$x1 + 0.25}] [expr {$y1 + 0.135}] [expr {$x2 - 0.25}] [expr {$y2 - 0.135}]
    draw_rect mcon [expr {$x1 + 0.35}] [expr {$y1 + 0.135}] [expr {$x2 - 0.35}] [expr {$y2 - 0.135}]
}

proc draw_ntap {x1 y1 x2 y2} {
    draw_tap_rail nsubdiff $x1 $y1 $x2 $y2
}

# DEVICES
draw_device knivel_core_island sky130_fd_pr__nfet_01v8 {w 3 l 0.3 nf 6 guard 0}
draw_device knivel_core_pair sky130_fd_pr__nfet_01v8 {w 3 l 0.3 nf 2 guard 0}
draw_device knivel_core_stack sky130_fd_pr__nfet_01v8 {w 3 l 0.3 nf 4 guard 0}
draw_device knivel_core_series sky130_fd_pr__pfet_01v8 {w 6 l 0.15 nf 8 guard 0}
draw_device knivel_core_shunt sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0 gate_to_diffcont 0.4}
draw_device knivel_core_pullup sky130_fd_pr__pfet_01v8 {w 2 l 0.15 nf 1 guard 0 topc 1 botc 0 gate_to_diffcont 0.4}
draw_device knivel_core_stack_lvt sky130_fd_pr__nfet_01v8_lvt {w 3 l 0.3 nf 4 guard 0}
draw_device knivel_core_feed sky130_fd_pr__pfet_01v8 {w 1 l 1 nf 12 guard 0 topc 1 botc 0}
draw_device knivel_core_segment sky130_fd_pr__res_high_po_1p41 {w 1.41 l 3.13 guard 0}
# Draw RSOURCE at L = 0.51 because the kit draws L = 0.5 as 0.34 um of resistor body, which Magic's rule P+ poly.1a refuses.
draw_device knivel_core_source sky130_fd_pr__res_high_po_5p73 {w 5.73 l 0.51 guard 0}
draw_device knivel_core_rbias sky130_fd_pr__res_high_po_0p35 {w 0.35 l 49.4 guard 0}
draw_device knivel_core_input sky130_fd_pr__nfet_01v8 {w 0.5 l 4 nf 4 guard 0 topc 1 botc 0 viagate 0}
draw_device knivel_core_end sky130_fd_pr__nfet_01v8 {w 0.5 l 4 nf 1 guard 0 topc 1 botc 0 viagate 0}
draw_device knivel_core_unit sky130_fd_pr__nfet_01v8 {w 1 l 2 nf 1 guard 0 topc 1 botc 0 viagate 0}
draw_device knivel_core_tail sky130_fd_pr__nfet_01v8 {w 1 l 2 nf 4 guard 0 topc 1 botc 0 viagate 0}
draw_device knivel_core_sink sky130_fd_pr__nfet_01v8 {w 1 l 2 nf 16 guard 0 topc 1 botc 0 viagate 0}
draw_device knivel_core_load sky130_fd_pr__pfet_01v8_lvt {w 1 l 1 nf 4 guard 0 topc 0 botc 1 viagate 0}
draw_device knivel_core_drive sky130_fd_pr__pfet_01v8_lvt {w 1 l 1 nf 32 guard 0 topc 0 botc 1 viagate 0}
draw_device knivel_core_biasfeed sky130_fd_pr__pfet_01v8 {w 0.42 l 20 nf 1 guard 0 topc 0 botc 1 viagate 0}
bias_array
set bias_pins [dict create]
foreach name {VDD VSS B0 B1 B2 B3 B4 HALF VBIAS VCAS FORCE DRIVE PGATE} {
    dict set bias_pins $name [find_pin knivel_core_bias $name]
}
lassign [cell_size knivel_core_bias] bias_width bias_height
lassign [cell_size knivel_core_source] source_width source_height

# FLOORPLAN
# Island offsets count from the island's centre.
set finger 0.59
set overhang 0.145
set gap 0.97
set island_half [expr {3 * $finger}]
set pair_half [expr {$finger + $overhang}]
set stack_half [expr {2 * $finger + $overhang}]
set pitch [expr {2 * ($island_half + $overhang) + $gap}]
set gate_left [expr {$finger / 2 - $island_half - 0.145}]
set strip [expr {$island_half + 0.13}]
set strap_left [expr {$island_half + 0.33}]
set strap_right [expr {$island_half + 0.63}]
set row2 4.5
set replica 4
# M1 and M1r fill the nine sites of the lower row, and M2, M2r and the seven M3 islands the sixteen of the upper row.
set islands {}
set upper {}
for {set i 0} {$i < 16} {incr i} {
    if {$i < 9} {lappend islands [expr {$i * $pitch}]}
    lappend upper [expr {$i * $pitch}]
}
set dump_first 9
set first [lindex $islands 0]
set last [lindex $islands end]
set before [lindex $islands [expr {$replica - 1}]]
set after [lindex $islands [expr {$replica + 1}]]
set replica_x [lindex $islands $replica]
set dummy_offset [expr {$island_half + $overhang + $gap + $pair_half}]
set dummy_left [expr {$first - $dummy_offset}]
set dummy_right [expr {$last + $dummy_offset}]
set dummy_end [expr {[lindex $upper end] + $dummy_offset}]
set diode [expr {$dummy_right + 2 * $pair_half + $gap}]
set diode_gate [expr {$diode - $finger / 2}]
set cascode_upper [expr {$dummy_end + $pair_half + $gap + $stack_half}]
set cascode_lower [expr {$cascode_upper + 2 * $stack_half + $gap}]
set ring_left [expr {$dummy_left - $pair_half - 0.895}]
set ring_right [expr {$cascode_lower + $stack_half + 0.485}]
set ring_bottom -3.17
set ring_top 7.4
set left [expr {$replica_x - 27.0}]
set right_strap [expr {$last + $strip}]
set dump_left [expr {[lindex $upper $dump_first] - $strip}]
set dump_right [expr {[lindex $upper end] + $strip}]
set drain3_x [expr {[lindex $upper [expr {$dump_first + 1}]] - 0.8}]
set rbias_y -4.3
set rbias_left [expr {$replica_x - 25.9}]
set rbias_right [expr {$replica_x + 25.9}]

# switch row above the upper row, in y
set shunt_y 8.555
set series_y 13.1
set pullup_y 18.11
set rail_vdd 19.55
set well_bottom 9.3
set well_top 20.2
set feed_y 20.91
set vcas_track {13.8 14.2}
set vcas1_track {14.5 16.0}
set enables {THROUGH1 THROUGH2 THROUGH4 DUMP1 DUMP2 DUMP4}
set bank 24.8
set top [expr {$bank + 4.6}]

# lanes east of the ring
set east [expr {$ring_right + 0.17}]
set lanes [dict create]
foreach {name offset} {VCAS 1.25 PGATE 2.1 FORCE 2.7 VBIAS 3.2 VDD 3.7 VSS 4.4 DRIVE 5.1 VDD_REFERENCE 5.8} {
    dict set lanes $name [expr {$east + $offset}]
}
set bias_left [expr {$east + 6.6}]
set bias_x [expr {$bias_left + $bias_height}]
set bias_y $top

# The bias cell is mirrored about its diagonal, so that its top edge with the bias pins faces the core
# and its bottom edge with the code pins lies on the right edge.
load knivel_core -silent
place_cell knivel_core_bias $bias_x $bias_y 90h

# TRANSISTOR ROWS
foreach x $islands {
    place_cell knivel_core_island $x 0
}
foreach x $upper {
    place_cell knivel_core_island $x $row2
}
foreach {x y} [list $dummy_left 0 $dummy_right 0 $dummy_left $row2 $dummy_end $row2] {
    place_cell knivel_core_pair $x $y
    draw_rect m1 [expr {$x - $pair_half}] [expr {$y - 1.89}] [expr {$x + $pair_half}] [expr {$y + 1.89}]
}
place_cell knivel_core_pair $diode 0

# lower row straps
for {set i 0} {$i < 9} {incr i} {
    set x [lindex $islands $i]
    set core [expr {$i != $replica}]
    foreach k {0 2 4 6} {
        set xs [expr {$x - $island_half + $finger * $k}]
        draw_via via1 [expr {$xs - 0.13}] -1.45 [expr {$xs + 0.13}] -0.15
        draw_via via3 [expr {$xs - 0.2}] -1.05 [expr {$xs + 0.2}] -0.65
    }
    foreach k {1 3 5} {
        set xd [expr {$x - $island_half + $finger * $k}]
        draw_via via1 [expr {$xd - 0.13}] 0.15 [expr {$xd + 0.13}] 1.45
        draw_rect m2 [expr {$xd - 0.15}] 0.1 [expr {$xd + 0.15}] 2.45
        if {$core} {
            draw_via via2 [expr {$xd - 0.2}] -1.35 [expr {$xd + 0.2}] -0.35
            draw_via via2 [expr {$xd - 0.14}] 0.3 [expr {$xd + 0.14}] 1.35
        }
    }
    draw_rect m2 [expr {$x - $strip}] -1.5 [expr {$x + $strip}] -0.1
    draw_rect m2 [expr {$x - $strip - 0.02}] 2.05 [expr {$x + $strip + 0.02}] 2.45
    if {$i == 0 || $i == $replica + 1} {
        draw_rect m1 [expr {$x + $strap_left}] -2.45 [expr {$x + $strap_right}] 1.89
    } elseif {!$core} {
        draw_rect m1 [expr {$x + $gate_left}] -1.89 [expr {$x + $strap_right}] -1.66
        draw_rect m1 [expr {$x + $gate_left}] 1.66 [expr {$x + $strap_right}] 1.89
        draw_rect m1 [expr {$x + $strap_left}] -3.6 [expr {$x + $strap_right}] 1.89
    }
}

# upper row straps
# Every island of the upper row has a gate ladder of its own, so that M2r, M2[0] and each switched island keep their gates apart.
for {set i 0} {$i < 16} {incr i} {
    set x [lindex $upper $i]
    set core [expr {$i != $replica}]
    foreach k {0 2 4 6} {
        set xs [expr {$x - $island_half + $finger * $k}]
        draw_via via1 [expr {$xs - 0.13}] [expr {$row2 - 1.45}] [expr {$xs + 0.13}] [expr {$row2 - 0.15}]
        draw_rect m2 [expr {$xs - 0.15}] 2.05 [expr {$xs + 0.15}] [expr {$row2 - 0.1}]
        if {$core} {
            draw_via via2 [expr {$xs - 0.2}] [expr {$row2 + 0.35}] [expr {$xs + 0.2}] [expr {$row2 + 1.35}]
        }
    }
    foreach k {1 3 5} {
        set xd [expr {$x - $island_half + $finger * $k}]
        draw_via via1 [expr {$xd - 0.13}] [expr {$row2 + 0.15}] [expr {$xd + 0.13}] [expr {$row2 + 1.45}]
        draw_via via3 [expr {$xd - 0.2}] [expr {$row2 + 0.6}] [expr {$xd + 0.2}] [expr {$row2 + 1.0}]
    }
    draw_rect m2 [expr {$x - $strip}] [expr {$row2 + 0.1}] [expr {$x + $strip}] [expr {$row2 + 1.5}]
    draw_rect m1 [expr {$x + $gate_left}] [expr {$row2 - 1.89}] [expr {$x + $strap_right}] [expr {$row2 - 1.66}]
    draw_rect m1 [expr {$x + $gate_left}] [expr {$row2 + 1.66}] [expr {$x + $strap_right}] [expr {$row2 + 2.45}]
    draw_rect m1 [expr {$x + $strap_left}] [expr {$row2 - 1.89}] [expr {$x + $strap_right}] [expr {$row2 + 2.45}]
}

# gate ladders
foreach {from to} [list $first $before $after $last] {
    draw_rect m1 [expr {$from + $gate_left}] -2.45 [expr {$to + $strap_right}] -1.66
    draw_rect m1 [expr {$from + $gate_left}] 1.66 [expr {$to + $strap_right}] 1.89
}

# STRAPS
draw_rect m3 $left -1.5 $right_strap -0.2
draw_rect m3 [expr {$first - $strip}] 0.15 $right_strap 1.5
draw_rect m3 $left [expr {$row2 + 0.1}] $right_strap [expr {$row2 + 1.5}]
draw_rect m4 $left -1.55 $right_strap 1.45
draw_rect m4 $left 2.4 $right_strap [expr {$row2 + 2.6}]

# DRAIN1 under M3
# Only this narrow strip joins the M3 sources to DRAIN1, and DRAIN3's plates stay clear of the sources' straps,
# because DRAIN1's capacitance costs gain in the high-gain mode.
draw_rect m2 [expr {$right_strap + 0.02}] 2.05 [expr {$dump_right + 0.02}] 2.45

# DRAIN3
draw_rect m3 $dump_left [expr {$row2 + 0.1}] $dump_right [expr {$row2 + 1.5}]
draw_rect m4 $dump_left [expr {$row2 + 0.05}] $dump_right [expr {$row2 + 4.75}]
draw_rect m4 $drain3_x [expr {$row2 + 0.05}] [expr {$drain3_x + 4.7}] $top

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
}
draw_via via1 [expr {$dummy_right - 0.3}] -1.45 [expr {$dummy_right + 0.3}] -0.15
draw_via via1 [expr {$ring_right - 0.045}] -1.45 [expr {$ring_right + 0.215}] -0.15
draw_rect m2 [expr {$dummy_right - 0.5}] -1.5 [expr {$ring_right + 0.2}] -0.1
draw_rect m1 [expr {$dummy_end - $pair_half}] [expr {$row2 + 1.89}] [expr {$dummy_end + $pair_half}] [expr {$ring_top + 0.1}]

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
set bottom -17.75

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
# The right dummy is tied to the VDD strap along the top edge, because the switch row lies between it and the ring.
foreach j {0 26} {
    set x [lindex $segments $j]
    draw_rect m1 [expr {$x - 0.655}] $pad_low [expr {$x + 0.655}] $pad_high
}
draw_rect m1 $left [expr {$ring_top - 0.03}] [expr {$ring_left + 0.1}] [expr {$ring_top + 0.2}]
draw_rect m1 [expr {[lindex $segments 0] - 0.655}] [expr {$ring_top - 0.03}] [expr {[lindex $segments 0] + 0.655}] $pad_low
set x [lindex $segments 26]
draw_rect m1 [expr {$x - 0.3}] $pad_high [expr {$x + 0.3}] $top
draw_via via1 [expr {$x - 0.3}] [expr {$top - 0.55}] [expr {$x + 0.3}] [expr {$top - 0.05}]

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

set lane [dict get $lanes FORCE]
set x [lindex $segments 25]
set y [pin_y FORCE]
draw_via via1 [expr {$x - 0.3}] [expr {$pad_high - 1.5}] [expr {$x + 0.3}] [expr {$pad_high - 0.7}]
draw_rect m2 [expr {$x - 0.3}] [expr {$pad_high - 1.55}] [expr {$lane + 0.4}] [expr {$pad_high - 0.65}]
draw_rect m2 $lane [expr {$y - 0.2}] [expr {$lane + 0.4}] [expr {$pad_high - 0.65}]
draw_via via2 $lane [expr {$y - 0.2}] [expr {$lane + 0.4}] [expr {$y + 0.2}]
pin_stub FORCE [expr {$lane - 0.05}]
set force_x [expr {[lindex $segments 26] + 1.2}]
draw_via via2 [expr {$force_x - 0.2}] [expr {$pad_high - 1.5}] [expr {$force_x + 0.2}] [expr {$pad_high - 0.7}]
draw_rect m3 [expr {$force_x - 0.25}] [expr {$pad_high - 1.55}] [expr {$force_x + 0.25}] $top

set lane [dict get $lanes VDD]
set x [lindex $segments 1]
set y [pin_y VDD]
draw_rect m1 [expr {$x - 0.3}] $pad_high [expr {$x + 0.3}] $top
draw_via via1 [expr {$x - 0.3}] [expr {$top - 0.55}] [expr {$x + 0.3}] [expr {$top - 0.05}]
draw_rect m2 [expr {$x - 0.3}] [expr {$top - 0.6}] [expr {$lane + 0.4}] $top
draw_rect m2 $lane [expr {min($y - 0.2, $rail_vdd)}] [expr {$lane + 0.4}] $top
draw_via via2 $lane [expr {$y - 0.2}] [expr {$lane + 0.4}] [expr {$y + 0.2}]
pin_stub VDD [expr {$lane - 0.05}]

set lane [dict get $lanes VCAS]
set y [pin_y VCAS]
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

# GAIN STEP SWITCHES
# One column above each switched island holds its shunt and the inverter's nfet over the ring, the series pfet,
# and the inverter's pfet under the n-well tap rail. The island gate reaches the series drains and the shunt
# on one short metal2 strap, and every series source sits under the VCAS1 track.
set switches [dict create 0 THROUGH4 1 THROUGH4 2 THROUGH2 3 THROUGH1 6 THROUGH2 7 THROUGH4 8 THROUGH4 \
    9 DUMP1 10 DUMP2 11 DUMP2 12 DUMP4 13 DUMP4 14 DUMP4 15 DUMP4]
set always_on 5
set track_y [dict create]
set reach [dict create]
foreach name $enables k {0 1 2 3 4 5} {
    dict set track_y $name [expr {$series_y - 3.0 + 0.64 * $k}]
}
dict for {i name} $switches {
    set cx [lindex $upper $i]
    place_cell knivel_core_shunt [expr {$cx - 1.0}] $shunt_y
    place_cell knivel_core_shunt [expr {$cx + 1.0}] $shunt_y
    place_cell knivel_core_series $cx $series_y
    place_cell knivel_core_pullup [expr {$cx + 1.0}] $pullup_y
    # island gate
    draw_via via1 [expr {$cx - 1.605}] [expr {$row2 + 1.75}] [expr {$cx - 1.345}] [expr {$row2 + 2.35}]
    draw_via via1 [expr {$cx - 1.605}] [expr {$shunt_y - 0.505}] [expr {$cx - 1.345}] [expr {$shunt_y + 0.195}]
    draw_rect m2 [expr {$cx - 1.625}] [expr {$row2 + 1.7}] [expr {$cx - 1.325}] [expr {$series_y - 2.85}]
    foreach k {1 3 5 7} {
        set xs [expr {$cx - 1.92 + 0.48 * $k}]
        draw_via via1 [expr {$xs - 0.13}] [expr {$series_y - 2.8}] [expr {$xs + 0.13}] [expr {$series_y - 0.2}]
    }
    draw_rect m2 [expr {$cx - 1.6}] [expr {$series_y - 2.85}] [expr {$cx + 1.6}] [expr {$series_y - 0.15}]
    # VCAS1
    foreach k {0 2 4 6 8} {
        set xs [expr {$cx - 1.92 + 0.48 * $k}]
        draw_via via1 [expr {$xs - 0.13}] [expr {$series_y + 0.2}] [expr {$xs + 0.13}] [expr {$series_y + 2.8}]
    }
    draw_rect m2 [expr {$cx - 2.05}] [expr {$series_y + 0.15}] [expr {$cx + 2.05}] [expr {$series_y + 2.85}]
    foreach dx {-1.44 0 1.44} {
        draw_via via2 [expr {$cx + $dx - 0.3}] [expr {$series_y + 1.6}] [expr {$cx + $dx + 0.3}] [expr {$series_y + 2.7}]
    }
    # OFF
    draw_rect m1 [expr {$cx - 1.145}] [expr {$shunt_y + 0.735}] [expr {$cx - 0.855}] [expr {$series_y - 3.435}]
    draw_rect m1 [expr {$cx - 1.825}] [expr {$series_y - 3.435}] [expr {$cx + 2.55}] [expr {$series_y - 3.205}]
    draw_rect m1 [expr {$cx - 1.345}] [expr {$series_y + 3.205}] [expr {$cx + 2.55}] [expr {$series_y + 3.435}]
    draw_rect m1 [expr {$cx + 1.36}] [expr {$shunt_y - 0.255}] [expr {$cx + 2.55}] [expr {$shunt_y + 0.045}]
    draw_rect m1 [expr {$cx + 1.36}] [expr {$pullup_y - 0.71}] [expr {$cx + 2.55}] [expr {$pullup_y - 0.41}]
    draw_rect m1 [expr {$cx + 2.25}] [expr {$shunt_y - 0.255}] [expr {$cx + 2.55}] [expr {$pullup_y - 0.41}]
    # supplies
    foreach x [list [expr {$cx - 0.64}] [expr {$cx + 0.41}]] {
        draw_rect m1 $x [expr {$ring_top + 0.1}] [expr {$x + 0.23}] [expr {$shunt_y - 0.555}]
    }
    draw_rect m1 [expr {$cx + 0.41}] [expr {$pullup_y + 0.72}] [expr {$cx + 0.64}] [expr {$rail_vdd + 0.15}]
    # ENABLE
    draw_via via1 [expr {$cx + 0.87}] [expr {$shunt_y + 0.49}] [expr {$cx + 1.13}] [expr {$shunt_y + 0.75}]
    draw_via via1 [expr {$cx + 0.87}] [expr {$pullup_y + 1.01}] [expr {$cx + 1.13}] [expr {$pullup_y + 1.27}]
    draw_rect m2 [expr {$cx + 0.82}] [expr {$shunt_y + 0.44}] [expr {$cx + 2.55}] [expr {$shunt_y + 0.8}]
    draw_rect m2 [expr {$cx + 0.82}] [expr {$pullup_y + 0.96}] [expr {$cx + 2.55}] [expr {$pullup_y + 1.32}]
    draw_rect m2 [expr {$cx + 2.25}] [expr {$shunt_y + 0.44}] [expr {$cx + 2.55}] [expr {$pullup_y + 1.32}]
    set y [dict get $track_y $name]
    draw_via via2 [expr {$cx + 2.26}] [expr {$y - 0.14}] [expr {$cx + 2.54}] [expr {$y + 0.14}]
    dict set reach $name [expr {$cx + 2.6}]
}

# M2[0] on VCAS1 and M2r on VCAS
set cx [lindex $upper $always_on]
draw_via via1 [expr {$cx - 1.605}] [expr {$row2 + 1.75}] [expr {$cx - 1.345}] [expr {$row2 + 2.35}]
draw_rect m2 [expr {$cx - 1.625}] [expr {$row2 + 1.7}] [expr {$cx - 1.325}] [lindex $vcas1_track 1]
draw_via via2 [expr {$cx - 1.615}] [expr {$series_y + 1.6}] [expr {$cx - 1.335}] [expr {$series_y + 2.7}]
draw_via via1 [expr {$replica_x + 0.87}] [expr {$row2 + 1.75}] [expr {$replica_x + 1.13}] [expr {$row2 + 2.35}]
draw_rect m2 [expr {$replica_x + 0.85}] [expr {$row2 + 1.7}] [expr {$replica_x + 1.15}] [lindex $vcas_track 1]
draw_via via2 [expr {$replica_x + 0.86}] [expr {[lindex $vcas_track 0] + 0.06}] [expr {$replica_x + 1.14}] [expr {[lindex $vcas_track 1] - 0.06}]

# tracks
foreach name $enables {
    set y [dict get $track_y $name]
    draw_rect m3 $left [expr {$y - 0.17}] [dict get $reach $name] [expr {$y + 0.17}]
}
draw_rect m3 [expr {$replica_x + 0.8}] [lindex $vcas_track 0] [expr {[dict get $lanes VCAS] + 0.5}] [lindex $vcas_track 1]
draw_rect m3 [expr {$first - 2.4}] [lindex $vcas1_track 0] [expr {$cascode_upper + 0.25}] [lindex $vcas1_track 1]

# CHANNEL CASCODE BIAS
# MCASTOP1 and MCASBOTTOM1 close the upper row, and MCASFEED1 sits on the switch row's tap rail.
set feed_x [expr {$cascode_upper - 6.92}]
place_cell knivel_core_stack $cascode_upper $row2
place_cell knivel_core_stack_lvt $cascode_lower $row2
place_cell knivel_core_feed $feed_x $feed_y
foreach x [list $cascode_upper $cascode_lower] {
    foreach {low high} {-1.89 -1.66 1.66 1.89} {
        draw_rect m1 [expr {$x - 1.03}] [expr {$row2 + $low}] [expr {$x + 1.03}] [expr {$row2 + $high}]
    }
    foreach xd [list [expr {$x - $finger}] [expr {$x + $finger}]] {
        draw_rect m1 [expr {$xd - 0.115}] [expr {$row2 - 1.66}] [expr {$xd + 0.115}] [expr {$row2 - 1.5}]
        draw_rect m1 [expr {$xd - 0.115}] [expr {$row2 + 1.5}] [expr {$xd + 0.115}] [expr {$row2 + 1.66}]
    }
}
foreach xd [list [expr {$cascode_upper - $finger}] [expr {$cascode_upper + $finger}]] {
    draw_via via1 [expr {$xd - 0.13}] [expr {$row2 + 0.15}] [expr {$xd + 0.13}] [expr {$row2 + 1.45}]
}
draw_rect m2 [expr {$cascode_upper - 0.75}] [expr {$row2 + 0.1}] [expr {$cascode_upper + 0.75}] [expr {$row2 + 1.5}]
foreach xs [list [expr {$cascode_upper - 2 * $finger}] $cascode_upper [expr {$cascode_upper + 2 * $finger}] \
    [expr {$cascode_lower - $finger}] [expr {$cascode_lower + $finger}]] {
    draw_via via1 [expr {$xs - 0.13}] [expr {$row2 - 1.45}] [expr {$xs + 0.13}] [expr {$row2 - 0.15}]
}
draw_rect m2 [expr {$cascode_upper - 1.33}] [expr {$row2 - 1.5}] [expr {$cascode_lower + $finger + 0.15}] [expr {$row2 - 0.1}]
foreach xs [list [expr {$cascode_lower - 2 * $finger}] $cascode_lower [expr {$cascode_lower + 2 * $finger}]] {
    draw_via via1 [expr {$xs - 0.13}] [expr {$row2 + 0.15}] [expr {$xs + 0.13}] [expr {$row2 + 1.45}]
}
draw_via via1 [expr {$ring_right - 0.045}] [expr {$row2 + 0.15}] [expr {$ring_right + 0.215}] [expr {$row2 + 1.45}]
draw_rect m2 [expr {$cascode_lower - 1.33}] [expr {$row2 + 0.1}] [expr {$ring_right + 0.2}] [expr {$row2 + 1.5}]

# feed pfet, VCAS1 riser and PGATE
for {set j 0} {$j <= 12} {incr j} {
    set xs [expr {$feed_x - 7.74 + 1.29 * $j}]
    if {$j % 2} {
        draw_via via1 [expr {$xs - 0.13}] [expr {$feed_y - 0.58}] [expr {$xs + 0.13}] [expr {$feed_y + 0.22}]
    } else {
        draw_rect m1 [expr {$xs - 0.115}] [expr {$rail_vdd + 0.2}] [expr {$xs + 0.115}] [expr {$feed_y - 0.6}]
    }
}
draw_rect m2 [expr {$feed_x - 6.65}] [expr {$feed_y - 0.63}] [expr {$cascode_upper + 0.15}] [expr {$feed_y + 0.27}]
draw_rect m2 [expr {$cascode_upper - 0.15}] [expr {$row2 + 1.5}] [expr {$cascode_upper + 0.15}] [expr {$feed_y + 0.27}]
draw_via via2 [expr {$cascode_upper - 0.14}] [expr {[lindex $vcas1_track 0] + 0.2}] [expr {$cascode_upper + 0.14}] [expr {[lindex $vcas1_track 1] - 0.2}]
draw_via via2 [expr {$cascode_upper - 0.14}] [expr {$feed_y - 0.5}] [expr {$cascode_upper + 0.14}] [expr {$feed_y + 0.2}]
draw_rect m3 [expr {$cascode_upper - 0.25}] [expr {$feed_y - 0.55}] [expr {$cascode_upper + 0.25}] $top
draw_rect m1 [expr {$feed_x - 7.575}] [expr {$feed_y + 0.525}] [expr {$feed_x + 8.62}] [expr {$feed_y + 0.755}]
draw_via via1 [expr {$feed_x + 8.17}] [expr {$feed_y + 0.51}] [expr {$feed_x + 8.57}] [expr {$feed_y + 0.77}]
set lane [dict get $lanes PGATE]
set y [pin_y PGATE]
draw_rect m2 [expr {$feed_x + 8.17}] [expr {$feed_y + 0.46}] [expr {$lane + 0.4}] [expr {$feed_y + 0.82}]
draw_rect m2 $lane [expr {$y - 0.2}] [expr {$lane + 0.4}] [expr {$feed_y + 0.82}]
draw_via via2 $lane [expr {$y - 0.2}] [expr {$lane + 0.4}] [expr {$y + 0.2}]
pin_stub PGATE [expr {$lane - 0.05}]

# n-well and tap rail
set well_left [expr {$first - 2.6}]
set well_right [expr {$feed_x + 8.32}]
draw_rect nwell $well_left $well_bottom $well_right $well_top
draw_ntap [expr {$well_left + 0.03}] $rail_vdd [expr {$well_right - 0.03}] [expr {$rail_vdd + 0.44}]
set lane [dict get $lanes VDD]
draw_rect m1 [expr {$well_right - 0.03}] $rail_vdd [expr {$lane + 0.4}] [expr {$rail_vdd + 0.44}]
draw_via via1 $lane [expr {$rail_vdd + 0.05}] [expr {$lane + 0.4}] [expr {$rail_vdd + 0.39}]

# REFERENCE OTA
# Three rows between the VBIAS line and the VSS strap, MSINK's second half under the strap, and MDRIVE
# under the bias cell. MSINK stands on both sides of the strap, the input row and the bias nfets on a tap
# rail of their own, and the pfets hang from n-well tap rails. Every terminal rises or falls on metal1 to
# its net's track in the channel beside its row, as in the bias cell.
# MINREF and MINSENSE are one ABBA device, with a separate dummy on VSS at each end.
# Each master gives its source and drain offsets, its gate offsets, and the spans of its contacts.
set ota_masters {
    input    {sd {-8.58 -4.29 0 4.29 8.58} gates {-6.435 -2.145 2.145 6.435} span {-0.405 0.095} pc {0.285 0.455}}
    unit     {sd {-1.145 1.145} gates {0} span {-0.655 0.345} pc {0.535 0.705}}
    tail     {sd {-4.58 -2.29 0 2.29 4.58} gates {-3.435 -1.145 1.145 3.435} span {-0.655 0.345} pc {0.535 0.705}}
    load     {sd {-2.58 -1.29 0 1.29 2.58} gates {-1.935 -0.645 0.645 1.935} span {-0.32 0.68} pc {-0.725 -0.555}}
    biasfeed {sd {-10.145 10.145} gates {-4.46} span {-0.03 0.39} pc {-0.435 -0.265}}
}
set sink_sd {}
set sink_gates {}
for {set j 0} {$j <= 16} {incr j} {lappend sink_sd [expr {($j - 8) * 2.29}]}
for {set j 0} {$j < 16} {incr j} {lappend sink_gates [expr {($j - 7.5) * 2.29}]}
dict set ota_masters sink [list sd $sink_sd gates $sink_gates span {-0.655 0.345} pc {0.535 0.705}]
set drive_sd {}
set drive_gates {}
for {set j 0} {$j <= 32} {incr j} {lappend drive_sd [expr {($j - 16) * 1.29}]}
for {set j 0} {$j < 32} {incr j} {lappend drive_gates [expr {($j - 15.5) * 1.29}]}
dict set ota_masters drive [list sd $drive_sd gates $drive_gates span {-0.32 0.68} pc {-0.725 -0.555}]

set sink_y -13.435
set sink_lower_y -15.815
set input_y -9.765
set pfet_y -5.415
set drive_y -15.33
set input_rail -11.66
set pfet_rail -4.435
set drive_rail -14.35
set input_x 60.37
set end_offset 11.615
set ota_channels [dict create sink {-12.4 -11.96} lower {-16.85 -17.29} middle {-8.23 -7.79 -7.35 -6.91 -6.47} \
    drive {-16.39 -16.83}]
set drive_lane [dict get $lanes DRIVE]
set ota_risers [dict create \
    sink [dict create NBIAS 67.0] \
    lower [dict create NBIAS 67.0] \
    middle [dict create NBIAS 67.0 MILLER 84.0 VREF 55.0 SENSE 59.0] \
    drive [dict create MILLER 90.8]]

# Each row lists its supply, its rail, the side of its channel, its channel and its devices.
# A device may give its orientation, v for upside down.
set drive_nets {}
for {set j 0} {$j <= 32} {incr j} {lappend drive_nets [expr {$j % 2 ? "DRIVE" : "VDD"}]}
set sink_nets {}
for {set j 0} {$j <= 16} {incr j} {lappend sink_nets [expr {$j % 2 ? "DRIVE" : "VSS"}]}
set ota_rows [list \
    [list VSS $strap 1 sink [list \
        [list sink 66.0 $sink_y $sink_nets [lrepeat 16 NBIAS]]]] \
    [list VSS $strap -1 lower [list \
        [list sink 66.0 $sink_lower_y $sink_nets [lrepeat 16 NBIAS] v]]] \
    [list VSS $input_rail 1 middle [list \
        [list unit 76.165 $input_y {VSS NBIAS} {NBIAS}] \
        [list tail 82.78 $input_y {VSS TAIL VSS TAIL VSS} [lrepeat 4 NBIAS]] \
        [list input $input_x $input_y {MIRROR TAIL MILLER TAIL MIRROR} {VREF SENSE SENSE VREF}]]] \
    [list VDD $pfet_rail -1 middle [list \
        [list load 50.5 $pfet_y {MIRROR VDD MILLER VDD MIRROR} [lrepeat 4 MIRROR]] \
        [list biasfeed 76.13 [expr {$pfet_y - 0.29}] {NBIAS VDD} {VSS}]]] \
    [list VDD $drive_rail -1 drive [list \
        [list drive 112.0 $drive_y $drive_nets [lrepeat 32 MILLER]]]]]

# devices and straps
# The gate of MBIASFEED drops onto the metal of the right dummy, which is VSS.
set ota_wires [dict create]
foreach row $ota_rows {
    lassign $row supply rail side channel devices
    foreach device $devices {
        lassign $device master x y sd_nets gate_nets orientation
        if {$orientation eq ""} {set orientation 0}
        place_cell knivel_core_$master $x $y $orientation
        set geometry [dict get $ota_masters $master]
        lassign [dict get $geometry span] low high
        if {$orientation eq "v"} {lassign [list [expr {-$high}] [expr {-$low}]] low high}
        set stubs {}
        foreach offset [dict get $geometry sd] net $sd_nets {
            lappend stubs $net [expr {$x + $offset}] 0.13 [expr {$y + $low}] [expr {$y + $high}]
        }
        lassign [dict get $geometry pc] low high
        if {$orientation eq "v"} {lassign [list [expr {-$high}] [expr {-$low}]] low high}
        foreach offset [dict get $geometry gates] net $gate_nets {
            set gx [expr {$x + $offset}]
            draw_rect mcon [expr {$gx - 0.085}] [expr {$y + $low}] [expr {$gx + 0.085}] [expr {$y + $high}]
            lappend stubs $net $gx 0.145 [expr {$y + $low - 0.03}] [expr {$y + $high + 0.03}]
        }
        foreach {net sx half low high} $stubs {
            if {$net eq $supply} {
                if {$side > 0} {set low [expr {$rail + 0.2}]} else {set high [expr {$rail + 0.2}]}
                draw_rect m1 [expr {$sx - $half}] $low [expr {$sx + $half}] $high
            } elseif {$net eq "VSS"} {
                draw_rect m1 [expr {$sx - $half}] [expr {$input_y + 0.3}] [expr {$sx + $half}] $high
            } else {
                dict update ota_wires $channel found {dict lappend found $net [list $sx $half $low $high]}
            }
        }
    }
}
# MSINK sources under the input rail rise to it, so that the rail reaches VSS on metal.
foreach j {8 10 12 14 16} {
    set x [expr {66.0 + ($j - 8) * 2.29}]
    draw_rect m1 [expr {$x - 0.13}] [expr {$sink_y + 0.3}] [expr {$x + 0.13}] [expr {$input_rail + 0.2}]
}
foreach x [list [expr {$input_x - $end_offset}] [expr {$input_x + $end_offset}]] {
    place_cell knivel_core_end $x $input_y
    draw_rect mcon [expr {$x - 0.085}] [expr {$input_y + 0.285}] [expr {$x + 0.085}] [expr {$input_y + 0.455}]
    draw_rect m1 [expr {$x - 2.29}] [expr {$input_rail + 0.2}] [expr {$x + 2.29}] [expr {$input_y + 0.485}]
}

# channel tracks
# Every DRIVE track runs on to the DRIVE lane.
set ota_tracks [dict create]
dict for {channel tracks} $ota_channels {
    set nets [dict get $ota_wires $channel]
    set risers [dict get $ota_risers $channel]
    set spans {}
    dict for {net list} $nets {
        set xs {}
        foreach pin $list {lappend xs [lindex $pin 0]}
        if {[dict exists $risers $net]} {lappend xs {*}[dict get $risers $net]}
        if {$net eq "DRIVE"} {lappend xs [expr {$drive_lane + 0.2}]}
        lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
    }
    foreach placed [channel_tracks $spans $tracks knivel_core "the OTA's $channel channel"] {
        lassign $placed net start end ty
        draw_rect m2 $start [expr {$ty - 0.14}] $end [expr {$ty + 0.14}]
        foreach pin [dict get $nets $net] {
            lassign $pin sx half low high
            draw_rect m1 [expr {$sx - $half}] [expr {min($low, $ty - 0.16)}] [expr {$sx + $half}] [expr {max($high, $ty + 0.16)}]
            draw_rect via1 [expr {$sx - 0.13}] [expr {$ty - 0.13}] [expr {$sx + 0.13}] [expr {$ty + 0.13}]
        }
        if {[dict exists $risers $net]} {
            set rx [dict get $risers $net]
            draw_rect via2 [expr {$rx - 0.14}] [expr {$ty - 0.14}] [expr {$rx + 0.14}] [expr {$ty + 0.14}]
        }
        dict set ota_tracks $channel $net $ty
    }
}

# risers
set x [dict get $ota_risers middle NBIAS]
draw_rect m3 [expr {$x - 0.2}] [expr {[dict get $ota_tracks lower NBIAS] - 0.2}] \
    [expr {$x + 0.2}] [expr {[dict get $ota_tracks middle NBIAS] + 0.2}]
foreach net {MILLER VREF SENSE} {
    set x [dict get $ota_risers middle $net]
    draw_rect m3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {[dict get $ota_tracks middle $net] + 0.2}]
}
set y [dict get $ota_tracks drive MILLER]
draw_rect m3 [expr {[dict get $ota_risers middle MILLER] - 0.2}] [expr {$y - 0.2}] \
    [expr {[dict get $ota_risers drive MILLER] + 0.2}] [expr {$y + 0.2}]
set y [pin_y DRIVE]
draw_rect m2 $drive_lane $bottom [expr {$drive_lane + 0.4}] [expr {$y + 0.2}]
draw_via via2 $drive_lane [expr {$y - 0.2}] [expr {$drive_lane + 0.4}] [expr {$y + 0.2}]
pin_stub DRIVE [expr {$drive_lane - 0.05}]

# rails and wells
draw_tap_rail psubdiff 45.9 $input_rail 87.8 [expr {$input_rail + 0.44}]
draw_rect nwell 47.3 -6.3 86.9 [expr {$pfet_rail + 0.74}]
draw_ntap 47.6 $pfet_rail 86.6 [expr {$pfet_rail + 0.44}]
draw_rect nwell 90.9 [expr {$drive_y - 0.885}] 133.1 [expr {$drive_rail + 0.74}]
draw_ntap 91.2 $drive_rail 132.8 [expr {$drive_rail + 0.44}]
set lane [dict get $lanes VDD_REFERENCE]
draw_rect m1 86.6 $pfet_rail [expr {$lane + 0.4}] [expr {$pfet_rail + 0.44}]
draw_via via1 $lane [expr {$pfet_rail + 0.05}] [expr {$lane + 0.4}] [expr {$pfet_rail + 0.39}]
draw_rect m1 $lane $drive_rail 91.2 [expr {$drive_rail + 0.44}]
draw_via via1 $lane [expr {$drive_rail + 0.05}] [expr {$lane + 0.4}] [expr {$drive_rail + 0.39}]
draw_rect m2 $lane $drive_rail [expr {$lane + 0.4}] [expr {$rail_vdd + 0.44}]
draw_rect m1 [dict get $lanes VDD] $rail_vdd [expr {$lane + 0.4}] [expr {$rail_vdd + 0.44}]
draw_via via1 $lane [expr {$rail_vdd + 0.05}] [expr {$lane + 0.4}] [expr {$rail_vdd + 0.39}]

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
draw_port DRAIN3 m4 $drain3_x [expr {$top - 0.5}] [expr {$drain3_x + 4.7}] $top
draw_port VCAS1 m3 [expr {$cascode_upper - 0.25}] [expr {$top - 0.5}] [expr {$cascode_upper + 0.25}] $top
foreach name $enables {
    set y [dict get $track_y $name]
    draw_port $name m3 $left [expr {$y - 0.17}] [expr {$left + 0.5}] [expr {$y + 0.17}]
}
draw_port FORCE m3 [expr {$force_x - 0.25}] [expr {$top - 0.5}] [expr {$force_x + 0.25}] $top
foreach name {MILLER VREF SENSE} {
    set x [dict get $ota_risers middle $name]
    draw_port $name m3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 0.5}]
}
draw_port DRIVE m2 $drive_lane $bottom [expr {$drive_lane + 0.4}] [expr {$bottom + 0.5}]

# OUTPUT FILES
writeall force knivel_core knivel_core_island knivel_core_pair knivel_core_stack knivel_core_stack_lvt knivel_core_series \
    knivel_core_shunt knivel_core_pullup knivel_core_feed knivel_core_segment knivel_core_source knivel_core_rbias \
    knivel_core_input knivel_core_end knivel_core_unit knivel_core_tail knivel_core_sink knivel_core_load knivel_core_drive \
    knivel_core_biasfeed knivel_core_bias
load knivel_core
gds write knivel_core.gds
quit -noprompt
