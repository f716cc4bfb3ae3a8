source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval knivel::step {
    variable band 0.02
    variable tail 50e-9
    variable together 5e-9
    variable enables {through4 through2 through1 dump4 dump2 dump1}
}

proc knivel::step::fail {message} {
    return -code error -level 2 -errorcode {KNIVEL STEP} $message
}

# CROSSINGS

# Returns the times at which a column crosses the threshold in either direction.
proc knivel::step::crossings {time values threshold} {
    set result {}
    set previousTime {}
    foreach t $time v $values {
        if {$previousTime ne "" && ($previousValue < $threshold) != ($v < $threshold)} {
            lappend result [expr {$previousTime + ($threshold - $previousValue) * ($t - $previousTime) / ($v - $previousValue)}]
        }
        set previousTime $t
        set previousValue $v
    }
    return $result
}

# Returns the pin edges in time order. The two GAIN pins may switch together, so crossings
# closer than 5 ns count as one edge, at the first of them.
proc knivel::step::pin_edges {data threshold} {
    variable together

    set time [dict get $data time]
    set all [lsort -real [concat [crossings $time [dict get $data v(gain1)] $threshold] \
        [crossings $time [dict get $data v(gain0)] $threshold]]]
    set edges {}
    foreach t $all {
        if {[llength $edges] == 0 || $t - [lindex $edges end] > $together} {
            lappend edges $t
        }
    }
    return $edges
}

# MODES

# Returns the mode at the GAIN pins at a time, as the two digits GAIN1 GAIN0.
proc knivel::step::mode_at {data t threshold} {
    set time [dict get $data time]
    set index [lsearch -bisect -real $time $t]
    if {$index < 0} {
        fail "no sample at or before [format %.6g $t] s"
    }
    set mode {}
    foreach pin {v(gain1) v(gain0)} {
        append mode [expr {[lindex [dict get $data $pin] $index] > $threshold}]
    }
    return $mode
}

# SETTLING

# Returns the time-weighted mean of a column between two times, from its samples there.
proc knivel::step::mean {time values from to} {
    set area 0.0
    set span 0.0
    set previousTime {}
    foreach t $time v $values {
        if {$t > $to} break
        if {$previousTime ne "" && $previousTime >= $from} {
            set area [expr {$area + 0.5 * ($v + $previousValue) * ($t - $previousTime)}]
            set span [expr {$span + $t - $previousTime}]
        }
        set previousTime $t
        set previousValue $v
    }
    if {!($span > 0)} {
        fail "no samples between [format %.6g $from] and [format %.6g $to] s"
    }
    expr {$area / $span}
}

# Returns the final value of the current in a window, the mean of its last 50 ns, and the
# time after which it stays within 2% of that value. A window that has not settled 50 ns
# before its end fails, because its final value would not be known.
proc knivel::step::settle {time values start stop} {
    variable band
    variable tail

    if {$stop - $start <= $tail} {
        fail "window from [format %.6g $start] s is shorter than [format %.6g $tail] s"
    }
    set final [mean $time $values [expr {$stop - $tail}] $stop]
    set limit [expr {$band * abs($final)}]
    if {!($limit > 0)} {
        fail "final current is zero in the window from [format %.6g $start] s"
    }

    set settled $start
    set previousTime {}
    foreach t $time v $values {
        if {$t > $stop} break
        if {$t >= $start && abs($v - $final) > $limit} {
            if {$t >= $stop - $tail} {
                fail "current is still [format %.3g [expr {100.0 * ($v / $final - 1.0)}]]% off its final value at [format %.6g $t] s, within the last [format %.6g $tail] s of its window"
            }
            set settled $t
            set outside 1
        } elseif {$t >= $start && [info exists outside]} {
            # Interpolate where the current re-enters the band.
            set edge [expr {$final + ($previousValue > $final ? $limit : -$limit)}]
            set settled [expr {$previousTime + ($edge - $previousValue) * ($t - $previousTime) / ($v - $previousValue)}]
            unset outside
        }
        set previousTime $t
        set previousValue $v
    }
    list $final $settled
}

# STEPS

# Reads the record of the step bench and returns, for each edge at the GAIN pins in time
# order, its modes before and after, the decode delay to the first enable edge, the
# settling time from that enable edge and the final current, in s and A.
proc knivel::step::steps {path vdd} {
    variable enables
    variable together
    variable tail

    set columns {time real v(gain1) real v(gain0) real}
    foreach name $enables {
        lappend columns v($name) real
    }
    lappend columns lout real
    set data [knivel::measure::read_wrdata $path $columns]
    set time [dict get $data time]
    set threshold [expr {$vdd / 2.0}]

    set edges [pin_edges $data $threshold]
    if {[llength $edges] == 0} {
        fail "[file tail $path]: the GAIN pins never cross [format %.3g $threshold] V"
    }
    lassign [settle $time [dict get $data lout] [lindex $time 0] [lindex $edges 0]] initial

    set enableEdges {}
    foreach name $enables {
        lappend enableEdges {*}[crossings $time [dict get $data v($name)] $threshold]
    }

    set result {}
    set bounds [concat $edges [list [lindex $time end]]]
    for {set k 0} {$k < [llength $edges]} {incr k} {
        set pin [lindex $bounds $k]
        set stop [lindex $bounds [expr {$k + 1}]]

        set enable {}
        foreach t $enableEdges {
            if {$t > $pin && $t < $stop && ($enable eq "" || $t < $enable)} {
                set enable $t
            }
        }
        if {$enable eq ""} {
            fail "no enable crosses [format %.3g $threshold] V after the pin edge at [format %.6g $pin] s"
        }

        lassign [settle $time [dict get $data lout] $enable $stop] final settled
        set before [mode_at $data [expr {$pin - $together}] $threshold]
        set after [mode_at $data [expr {$stop - $tail}] $threshold]
        lappend result [dict create from $before to $after delay [expr {$enable - $pin}] \
            settle [expr {$settled - $enable}] final $final initial $initial]
    }
    return $result
}

proc main {} {
    lassign [knivel::measure::run_settings] directory vdd

    set steps [knivel::step::steps [file join $directory step.txt] $vdd]
    set worst 0.0
    set worstPins 0.0
    set worstDelay 0.0
    set lines {}
    set currents [dict create [dict get [lindex $steps 0] from] [dict get [lindex $steps 0] initial]]
    foreach step $steps {
        dict with step {
            set worst [expr {max($worst, $settle)}]
            set worstPins [expr {max($worstPins, $settle + $delay)}]
            set worstDelay [expr {max($worstDelay, $delay)}]
            lappend lines [format "step_time_ns_%s_%s = %.6g" $from $to [expr {1e9 * $settle}]]
            if {![dict exists $currents $to]} {
                dict set currents $to $final
            }
        }
    }
    dict for {mode current} $currents {
        lappend lines [format "lout_ma_%s = %.6g" $mode [expr {1e3 * $current}]]
    }
    lappend lines [format "step_time_ns = %.6g" [expr {1e9 * $worst}]]
    lappend lines [format "step_time_pins_ns = %.6g" [expr {1e9 * $worstPins}]]
    lappend lines [format "decode_delay_ns = %.6g" [expr {1e9 * $worstDelay}]]
    puts [join $lines \n]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "step: $message"
        exit 1
    }
}
