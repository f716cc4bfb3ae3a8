# Gives each net's span in a routing channel the lowest track free at its start, left edge first,
# and returns the spans with their track y.
proc channel_tracks {spans tracks owner where} {
    set ends {}
    set placed {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net start end
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] > $start - 0.3} {incr slot}
        if {$slot >= [llength $tracks]} {error "$owner: no track left for $net in $where"}
        if {$slot == [llength $ends]} {lappend ends $end} else {lset ends $slot $end}
        lappend placed [list $net $start $end [lindex $tracks $slot]]
    }
    return $placed
}

proc bias_array {} {
    set cell knivel_core_bias
    set savesnap [snap]
    snap internal

    set paint {{layer x0 y0 x1 y1} {
        box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
        paint $layer
    }}

    # DEVICE MASTERS
    # Gate contacts are drawn without metal so that drain straps can pass beside them.
    # Terminal offsets and spans are where the kit procedures draw them, in um from the device origin.
    set kinds {
        unit     pfet_01v8 {w 1 l 1 nf 1 topc 1 botc 0}
                      {terms {D -0.645 S 0.645} gates {0} sd {-0.68 0.32} pc {0.555 0.725}}
        half     pfet_01v8 {w 0.5 l 1 nf 1 topc 1 botc 0}
                      {terms {D -0.645 S 0.645} gates {0} sd {-0.43 0.07} pc {0.305 0.475}}
        switch   pfet_01v8 {w 1 l 0.15 nf 1 topc 0 botc 1 gate_to_diffcont 0.4}
                      {terms {D -0.475 S 0.475} gates {0} sd {-0.32 0.68} pc {-0.725 -0.555}}
        legswitch pfet_01v8 {w 4 l 0.15 nf 1 topc 0 botc 1 gate_to_diffcont 0.4}
                      {terms {D -0.475 S 0.475} gates {0} sd {-1.82 2.18} pc {-2.225 -2.055}}
        inverter nfet_01v8 {w 0.5 l 0.15 nf 1 topc 1 botc 0 gate_to_diffcont 0.4}
                      {terms {D -0.475 S 0.475} gates {0} sd {-0.405 0.095} pc {0.285 0.455}}
        mirror   nfet_01v8 {w 10 l 2 nf 2 topc 1 botc 0}
                      {terms {D -2.29 S 0 D 2.29} gates {-1.145 1.145} sd {-5.155 4.845} pc {5.035 5.205}}
        cascode  nfet_01v8 {w 3 l 0.3 nf 1 topc 1 botc 0 gate_to_diffcont 0.4}
                      {terms {D -0.55 S 0.55} gates {0} sd {-1.655 1.345} pc {1.535 1.705}}
        stack    nfet_01v8_lvt {w 3 l 0.3 nf 1 topc 1 botc 0 gate_to_diffcont 0.4}
                      {terms {D -0.55 S 0.55} gates {0} sd {-1.655 1.345} pc {1.535 1.705}}
    }
    set shape [dict create]
    foreach {kind type params geometry} $kinds {
        load ${cell}_$kind
        set device sky130_fd_pr__$type
        sky130::${device}_draw [dict merge [sky130::${device}_defaults] {guard 0 viagate 0} $params]
        dict set shape $kind $geometry
    }

    load $cell
    select top cell
    erase *
    erase labels
    select clear

    # FLOORPLAN
    set pitch_x 1.9
    set pitch_y 3.9
    set track 0.44
    set x0 1.85
    set y0 6.865
    set columns 21
    set left [expr {$x0 - 1.55}]
    set right [expr {$x0 + ($columns - 1) * $pitch_x + 1.55}]
    set column {{j} {upvar x0 x0 pitch_x pitch_x; expr {$x0 + $j * $pitch_x}}}

    # Unit map, top row first. Every binary leg, the base, the diode and the cascode feed
    # sit in point-symmetric pairs about the half leg H at the centre, inside a ring of dummies X.
    # LEG[0], the base and the diode have odd counts, so LEG[0] faces a dummy and the diode a base unit across H.
    # The 104 active sites fill the middle 15 columns, and the two columns on each side stay dummies
    # because the switch row and the buses keep their 21 column pitch.
    set map {
        XXXXXXXXXXXXXXXXXXXXX
        XXXBBCBBDBBBBBCBBBXXX
        XXXB4CB4BDB4BCB4BBXXX
        XXXB4324BDB4C3B42BXXX
        XXXC3DB310HX13BD3CXXX
        XXXB24B3C4BDB4234BXXX
        XXXBB4BCB4BDB4BC4BXXX
        XXXBBBCBBBBBBBBCBBXXX
        XXXXXXXXXXXXXXXXXXXXX
    }
    set drain {0 LEG[0] 1 LEG[1] 2 LEG[2] 3 LEG[3] 4 LEG[4] H LEG[5] B VBIAS D PGATE C VCAS X VDD}
    set bus [dict create]
    foreach k {0 1 2 3 4 5} input {B0 B1 B2 B3 B4 HALF} {
        dict set bus LEG\[$k\] [expr {[apply $column [expr {3 * $k + 2}]] + 0.475}]
        dict set bus $input [apply $column [expr {3 * $k + 1}]]
    }
    dict set bus VBIAS [expr {[apply $column 8] - 0.475}]
    dict set bus PGATE [apply $column 10]
    dict set bus VCAS [apply $column 13]
    dict set bus FORCE [apply $column 3]
    dict set bus DRIVE [expr {[apply $column 3] + 2.7}]
    dict set bus VSS [expr {[apply $column 19] + 0.95}]
    dict set bus VDD [expr {[apply $column 0] + 0.95}]

    # ROWS
    # Each row lists y, the side of its channel, its supply, its rail, its channel and its devices.
    set rows {}
    set channels [dict create]
    set rows_in_map [llength $map]
    for {set i 0} {$i < $rows_in_map} {incr i} {
        set y [expr {$y0 + $i * $pitch_y}]
        set line [lindex $map [expr {$rows_in_map - 1 - $i}]]
        set devices {}
        for {set j 0} {$j < $columns} {incr j} {
            set letter [string index $line $j]
            set net [dict get $drain $letter]
            set gate [expr {$net eq "VDD" ? "VDD" : "PGATE"}]
            set kind [expr {$letter eq "H" ? "half" : "unit"}]
            lappend devices [list $kind [apply $column $j] [list D $net G $gate S VDD]]
        }
        set tracks {}
        for {set k 0} {$k < 7} {incr k} {lappend tracks [expr {$y - 0.48 + $k * $track}]}
        dict set channels row$i $tracks
        lappend rows [list $y 1 VDD [expr {$y - 1.42}] row$i $devices]
    }
    set rail_top [expr {$y0 + $rows_in_map * $pitch_y - 1.42}]

    # switch and inverter rows
    # The switch row hangs from the array's lowest rail, and both rows share one channel.
    # The leg switches are 4 um wide, 3 um taller than the 1 um inverter pfets beside them.
    # They are drawn with their tops level with those of the inverter pfets, 1.5 um lower,
    # so the channel, the inverter row and the well's lower edge sit 3 um lower.
    set y_switch [expr {$y0 - 2.40}]
    set legswitch_dy -1.5
    set sink 3.0
    set y_inverter [expr {$y_switch - 2.72 - $sink}]
    set channel {}
    for {set k 0} {$k < 3} {incr k} {lappend channel [expr {$y_switch - 1.055 - $sink - $k * $track}]}
    set switches {}
    set inverters {}
    foreach k {0 1 2 3 4 5} input {B0 B1 B2 B3 B4 HALF} {
        set x [apply $column [expr {3 * $k + 1}]]
        lappend switches [list switch $x [list D OFF\[$k\] G $input S VDD]]
        lappend switches [list legswitch [expr {$x + $pitch_x}] [list D VBIAS G OFF\[$k\] S LEG\[$k\]] $legswitch_dy]
        lappend inverters [list inverter $x [list D OFF\[$k\] G $input S VSS]]
    }
    dict set channels switch $channel
    lappend rows [list $y_switch -1 VDD [expr {$y0 - 1.42}] switch $switches]
    lappend rows [list $y_inverter 1 VSS [expr {$y_inverter - 1.145}] switch $inverters]

    # mirror and cascode row
    # MREG and MCOPY sit side by side with their sources in the middle, and DRIVE's bus runs between them.
    set rail_mirror [expr {$rail_top + 1.44}]
    set y_mirror [expr {$rail_mirror + 5.895}]
    set tracks {}
    for {set k 0} {$k < 4} {incr k} {lappend tracks [expr {$y_mirror + 5.535 + $k * $track}]}
    set devices [list \
        [list mirror [apply $column 3] {D FORCE G DRIVE S VSS}] \
        [list mirror [expr {[apply $column 3] + 5.4}] {D PGATE G DRIVE S VSS}]]
    foreach k {0 1 2 3} {
        lappend devices [list cascode [expr {[apply $column 10] + 1.0 + $k * $pitch_x}] {D VCAS G VCAS S STACK}]
    }
    foreach k {0 1 2 3} {
        lappend devices [list stack [expr {[apply $column 15] + 1.0 + $k * $pitch_x}] {D STACK G STACK S VSS}]
    }
    dict set channels mirror $tracks
    lappend rows [list $y_mirror 1 VSS $rail_mirror mirror $devices]
    set top [expr {[lindex $tracks end] + 0.76}]
    set bottom [expr {$y_inverter - 1.745}]

    # DEVICES AND STRAPS
    # A device may give its own y offset from its row's y.
    set wires [dict create]
    foreach row $rows {
        lassign $row y_row side supply rail channel devices
        foreach device $devices {
            lassign $device kind x nets dy
            if {$dy eq ""} {set dy 0}
            set y [expr {$y_row + $dy}]
            set geometry [dict get $shape $kind]
            set instance [getcell ${cell}_$kind child 0 0 parent [format %.3fum $x] [format %.3fum $y]]
            flatten -doinplace $instance
            set stubs {}
            foreach {role offset} [dict get $geometry terms] {
                lassign [dict get $geometry sd] low high
                lappend stubs [dict get $nets $role] [expr {$x + $offset}] 0.13 [expr {$y + $low}] [expr {$y + $high}]
            }
            lassign [dict get $geometry pc] low high
            foreach offset [dict get $geometry gates] {
                set gx [expr {$x + $offset}]
                apply $paint mcon [expr {$gx - 0.085}] [expr {$y + $low}] [expr {$gx + 0.085}] [expr {$y + $high}]
                lappend stubs [dict get $nets G] $gx 0.145 [expr {$y + $low - 0.03}] [expr {$y + $high + 0.03}]
            }
            foreach {net sx half low high} $stubs {
                if {$net eq $supply} {
                    if {$side > 0} {set low [expr {$rail + 0.2}]} else {set high [expr {$rail + 0.2}]}
                    apply $paint m1 [expr {$sx - $half}] $low [expr {$sx + $half}] $high
                } else {
                    dict update wires $channel found {dict lappend found $net [list $sx $half $low $high]}
                }
            }
        }
    }

    # channel tracks
    set reach [dict create]
    dict for {channel tracks} $channels {
        if {![dict exists $wires $channel]} continue
        set nets [dict get $wires $channel]
        set spans {}
        dict for {net list} $nets {
            set xs {}
            foreach pin $list {lappend xs [lindex $pin 0]}
            if {[dict exists $bus $net]} {lappend xs [dict get $bus $net]}
            lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
        }
        foreach placed [channel_tracks $spans $tracks bias_array $channel] {
            lassign $placed net start end ty
            apply $paint m2 $start [expr {$ty - 0.14}] $end [expr {$ty + 0.14}]
            foreach pin [dict get $nets $net] {
                lassign $pin sx half low high
                apply $paint m1 [expr {$sx - $half}] [expr {min($low, $ty - 0.16)}] [expr {$sx + $half}] [expr {max($high, $ty + 0.16)}]
                apply $paint via1 [expr {$sx - 0.13}] [expr {$ty - 0.13}] [expr {$sx + 0.13}] [expr {$ty + 0.13}]
            }
            if {[dict exists $bus $net]} {
                set bx [dict get $bus $net]
                apply $paint via2 [expr {$bx - 0.14}] [expr {$ty - 0.14}] [expr {$bx + 0.14}] [expr {$ty + 0.14}]
                dict lappend reach $net $ty
            }
        }
    }

    # RAILS AND WELL
    set rails {}
    for {set i 0} {$i <= $rows_in_map} {incr i} {lappend rails VDD [expr {$y0 + $i * $pitch_y - 1.42}]}
    lappend rails VSS $rail_mirror VSS [expr {$y_inverter - 1.145}]
    foreach {net r} $rails {
        set tap [expr {$net eq "VDD" ? "nsubdiff" : "psubdiff"}]
        apply $paint m1 $left $r $right [expr {$r + 0.44}]
        apply $paint $tap [expr {$left + 0.15}] [expr {$r + 0.03}] [expr {$right - 0.15}] [expr {$r + 0.41}]
        apply $paint ${tap}cont [expr {$left + 0.35}] [expr {$r + 0.135}] [expr {$right - 0.35}] [expr {$r + 0.305}]
        apply $paint locali [expr {$left + 0.25}] [expr {$r + 0.135}] [expr {$right - 0.25}] [expr {$r + 0.305}]
        apply $paint mcon [expr {$left + 0.35}] [expr {$r + 0.135}] [expr {$right - 0.35}] [expr {$r + 0.305}]
    }
    apply $paint m1 $left [expr {$y0 - 1.42}] [expr {$left + 0.44}] [expr {$rail_top + 0.44}]
    apply $paint m1 [expr {$right - 0.44}] [expr {$y0 - 1.42}] $right [expr {$rail_top + 0.44}]
    apply $paint nwell [expr {$left - 0.3}] [expr {$y_switch - 0.82 - $sink}] [expr {$right + 0.3}] [expr {$rail_top + 0.74}]

    # supply vias
    foreach {net r} [list VDD $rail_top VSS $rail_mirror VSS [expr {$y_inverter - 1.145}]] {
        set bx [dict get $bus $net]
        set ty [expr {$r + 0.22}]
        apply $paint m2 [expr {$bx - 0.185}] [expr {$ty - 0.14}] [expr {$bx + 0.185}] [expr {$ty + 0.14}]
        apply $paint via1 [expr {$bx - 0.13}] [expr {$ty - 0.13}] [expr {$bx + 0.13}] [expr {$ty + 0.13}]
        apply $paint via2 [expr {$bx - 0.14}] [expr {$ty - 0.14}] [expr {$bx + 0.14}] [expr {$ty + 0.14}]
        dict lappend reach $net $ty
    }

    # BUSES AND PINS
    set ports {VDD top VSS top B0 bottom B1 bottom B2 bottom B3 bottom B4 bottom HALF bottom
               VBIAS top VCAS top FORCE top DRIVE top PGATE top}
    foreach net {VDD VSS B0 B1 B2 B3 B4 HALF VBIAS VCAS FORCE DRIVE PGATE} {dict lappend reach $net [dict get $ports $net]}
    dict for {net list} $reach {
        set ys {}
        foreach y $list {
            switch -- $y {
                top {lappend ys [expr {$top - 0.2}]}
                bottom {lappend ys [expr {$bottom + 0.2}]}
                default {lappend ys $y}
            }
        }
        set bx [dict get $bus $net]
        set half [expr {$net eq "VDD" || $net eq "VSS" ? 0.4 : 0.2}]
        apply $paint m3 [expr {$bx - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$bx + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
    set index 0
    foreach {net edge} $ports {
        set bx [dict get $bus $net]
        if {$edge eq "top"} {set span [list [expr {$top - 0.4}] $top]} else {set span [list $bottom [expr {$bottom + 0.4}]]}
        box values [format %.3fum [expr {$bx - 0.2}]] [format %.3fum [lindex $span 0]] \
            [format %.3fum [expr {$bx + 0.2}]] [format %.3fum [lindex $span 1]]
        label $net [expr {$edge eq "top" ? "n" : "s"}] metal3
        port make [incr index]
        port $net class inout
        if {$net eq "VDD"} {port $net use power} elseif {$net eq "VSS"} {port $net use ground} else {port $net use signal}
    }

    foreach {kind type params geometry} $kinds {cellname delete ${cell}_$kind}
    select top cell
    save $cell
    snap $savesnap
    return $cell
}
