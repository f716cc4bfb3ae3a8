source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval knivel::p1db {
    variable frequency 2.44e9
    variable span 25e-9
    variable resistance 50.0
    variable compression 1.0
    variable leastPowers 3
    variable leastSpacing 0.1
}

proc knivel::p1db::fail {message} {
    return -code error -level 2 -errorcode {KNIVEL P1DB} $message
}

# WINDOW

# Returns the first index, the sample count and the step of the last 25 ns of the record.
# 25 ns holds 61 periods of 2.44 GHz, the shortest whole number of periods that is also a
# whole number of steps of 5 or 10 ps, so every harmonic falls on a bin of its own.
proc knivel::p1db::window {time} {
    variable frequency
    variable span

    if {[catch {knivel::measure::last_window $time $span window $frequency 8} window]} {
        fail $window
    }
    return $window
}

# ONE POWER

# Reads one record and returns the available power in dBm, from the EMF of the 50-ohm
# source, and the gain from the source to RFOUT in dB.
proc knivel::p1db::record {path} {
    variable frequency
    variable resistance

    set data [knivel::measure::read_wrdata $path {time real v(emf) real v(rfout) real}]
    lassign [window [dict get $data time]] first samples step
    set name [file tail $path]

    set emf [knivel::measure::bin_amplitude [dict get $data v(emf)] $first $samples $step $frequency]
    if {!($emf > 0)} {
        fail "$name: no source tone at $frequency Hz"
    }
    set output [knivel::measure::bin_amplitude [dict get $data v(rfout)] $first $samples $step $frequency]
    if {!($output > 0)} {
        fail "$name: no output at $frequency Hz"
    }

    # A matched load sees half the EMF of its source, hence the factor 2.
    dict create \
        power [expr {10.0 * log10($emf ** 2 / (8.0 * $resistance) / 1e-3)}] \
        gain [expr {20.0 * log10(2.0 * $output / $emf)}]
}

# COMPRESSION POINT

# Takes the records of three or more powers in any order. The gain at the lowest power is
# the reference, and the compression point is the power at which the gain first falls 1 dB
# below it, interpolated linearly in dB between the two powers that bracket it.
proc knivel::p1db::compression_point {records} {
    variable compression
    variable leastPowers
    variable leastSpacing

    if {[llength $records] < $leastPowers} {
        fail "[llength $records] powers, at least $leastPowers needed"
    }
    set sorted [lsort -real -index 0 [lmap record $records {list [dict get $record power] $record}]]
    set powers {}
    set gains {}
    foreach record [lmap pair $sorted {lindex $pair 1}] {
        set power [dict get $record power]
        if {[llength $powers] && $power - [lindex $powers end] < $leastSpacing} {
            fail "powers [format %.3f [lindex $powers end]] and [format %.3f $power] dBm do not increase by $leastSpacing dB"
        }
        lappend powers $power
        lappend gains [dict get $record gain]
    }

    set reference [lindex $gains 0]
    set target [expr {$reference - $compression}]
    set point {}
    for {set i 1} {$i < [llength $powers]} {incr i} {
        set gain [lindex $gains $i]
        if {$gain <= $target} {
            set lowerPower [lindex $powers $i-1]
            set lowerGain [lindex $gains $i-1]
            set point [expr {$lowerPower + ($target - $lowerGain) * ([lindex $powers $i] - $lowerPower) / ($gain - $lowerGain)}]
            break
        }
    }
    if {$point eq ""} {
        fail "no power up to [format %.3f [lindex $powers end]] dBm reaches $compression dB of compression (gain [format %.3f $reference] dB at [format %.3f [lindex $powers 0]] dBm, least [format %.3f [tcl::mathfunc::min {*}$gains]] dB)"
    }
    dict create p1db $point gain $reference powers $powers gains $gains
}

# RECORDS OF A RUN

proc knivel::p1db::run_records {directory} {
    lmap path [knivel::measure::numbered_records $directory tone single-tone] {record $path}
}

proc knivel::p1db::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set result [compression_point [run_records $::env(SIGNOFF_DIR)]]

    puts [format "p1db_dbm = %.4f" [dict get $result p1db]]
    puts [format "gain_db = %.4f" [dict get $result gain]]
    set index 0
    foreach power [dict get $result powers] gain [dict get $result gains] {
        incr index
        puts [format "pin_dbm_%d = %.4f" $index $power]
        puts [format "gain_db_%d = %.4f" $index $gain]
    }
}

# A script that sources this file gets the procedures without a run.
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch knivel::p1db::main message]} {
        puts stderr "p1db: $message"
        exit 1
    }
}
