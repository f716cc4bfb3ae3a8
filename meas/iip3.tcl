source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval knivel::iip3 {
    variable low 2.440e9
    variable high 2.445e9
    variable resistance 50.0
    variable fundamentalSlopes {0.8 1.2}
    variable im3Slopes {2.5 3.5}
}

proc knivel::iip3::fail {message} {
    return -code error -level 2 -errorcode {KNIVEL IIP3} $message
}

# WINDOW

# Returns the first index, the sample count and the step of the last stretch of the record
# that spans one period of the tone spacing, on which every product of the two tones has a
# whole number of cycles.
proc knivel::iip3::window {time} {
    variable low
    variable high

    set span [expr {1.0 / ($high - $low)}]
    if {[catch {knivel::measure::last_window $time $span "spacing period" [expr {2.0 * $high - $low}] 4} window]} {
        fail $window
    }
    return $window
}

# ONE POWER

# Reads one record and returns the available power of each tone in dBm, from the EMF of
# the 50-ohm source, and the output amplitudes at the two tones and the two third-order
# products.
proc knivel::iip3::record {path} {
    variable low
    variable high
    variable resistance

    set data [knivel::measure::read_wrdata $path {time real v(emf) real v(rfout) real}]
    lassign [window [dict get $data time]] first samples step
    set name [file tail $path]

    set emf {}
    set source {}
    foreach frequency [list $low $high] {
        set value [knivel::measure::bin_amplitude [dict get $data v(emf)] $first $samples $step $frequency]
        if {!($value > 0)} {
            fail "$name: no source tone at $frequency Hz"
        }
        lappend emf $value
        lappend source [expr {10.0 * log10($value ** 2 / (8.0 * $resistance) / 1e-3)}]
    }
    lassign $source lowPower highPower
    if {abs($lowPower - $highPower) > 0.1} {
        fail "$name: tones of [format %.3f $lowPower] and [format %.3f $highPower] dBm, not equal"
    }

    set result [dict create power [expr {($lowPower + $highPower) / 2.0}] emf [lindex $emf 0]]
    foreach {key frequency} [list fundamental_lower $low fundamental_upper $high \
            im3_lower [expr {2.0 * $low - $high}] im3_upper [expr {2.0 * $high - $low}]] {
        set value [knivel::measure::bin_amplitude [dict get $data v(rfout)] $first $samples $step $frequency]
        if {!($value > 0)} {
            fail "$name: no output at $frequency Hz"
        }
        dict set result $key $value
    }
    return $result
}

# INTERCEPT

proc knivel::iip3::slope {x y} {
    set count [llength $x]
    set meanX [expr {[tcl::mathop::+ {*}$x] / double($count)}]
    set meanY [expr {[tcl::mathop::+ {*}$y] / double($count)}]
    set covariance 0.0
    set variance 0.0
    foreach a $x b $y {
        set covariance [expr {$covariance + ($a - $meanX) * ($b - $meanY)}]
        set variance [expr {$variance + ($a - $meanX) ** 2}]
    }
    expr {$covariance / $variance}
}

# Takes the records of three or more powers. Each side's intercept is the mean over the
# powers of Pin + (Pfund - PIM3)/2, which is where the fundamental line of slope 1 meets
# the IM3 line of slope 3 when both are fitted to the points. The lower side pairs 2f1-f2
# with f1, the upper side 2f2-f1 with f2, and the lower of the two intercepts is the figure.
proc knivel::iip3::intercept {records} {
    variable fundamentalSlopes
    variable im3Slopes

    if {[llength $records] < 3} {
        fail "[llength $records] powers, at least 3 needed"
    }
    set sorted [lsort -real -index 0 [lmap record $records {list [dict get $record power] $record}]]
    set records [lmap pair $sorted {lindex $pair 1}]
    set powers {}
    foreach record $records {
        set power [dict get $record power]
        if {[llength $powers] && $power - [lindex $powers end] < 0.5} {
            fail "powers [format %.3f [lindex $powers end]] and [format %.3f $power] dBm lie less than 0.5 dB apart"
        }
        lappend powers $power
    }

    set result [dict create powers $powers]
    foreach side {lower upper} {
        set fundamental {}
        set im3 {}
        set intercepts {}
        foreach record $records power $powers {
            set fundamentalDb [expr {20.0 * log10([dict get $record fundamental_$side])}]
            set im3Db [expr {20.0 * log10([dict get $record im3_$side])}]
            lappend fundamental $fundamentalDb
            lappend im3 $im3Db
            lappend intercepts [expr {$power + ($fundamentalDb - $im3Db) / 2.0}]
        }

        set fundamentalSlope [slope $powers $fundamental]
        set im3Slope [slope $powers $im3]
        lassign $fundamentalSlopes least most
        if {!($fundamentalSlope >= $least && $fundamentalSlope <= $most)} {
            fail "$side fundamental slope [format %.3f $fundamentalSlope] lies outside $least to $most"
        }
        lassign $im3Slopes least most
        if {!($im3Slope >= $least && $im3Slope <= $most)} {
            fail "$side IM3 slope [format %.3f $im3Slope] lies outside $least to $most"
        }

        dict set result $side [dict create \
            iip3 [expr {[tcl::mathop::+ {*}$intercepts] / [llength $intercepts]}] \
            intercepts $intercepts \
            fundamental_slope $fundamentalSlope \
            im3_slope $im3Slope \
            im3_dbc [lmap a $im3 b $fundamental {expr {$a - $b}}]]
    }

    set worse [expr {[dict get $result lower iip3] <= [dict get $result upper iip3] ? "lower" : "upper"}]
    dict set result worse $worse

    # gain at 2.440 GHz and the lowest power
    set lowest [lindex $records 0]
    dict set result gain_db [expr {20.0 * log10(2.0 * [dict get $lowest fundamental_lower] / [dict get $lowest emf])}]
    return $result
}

# RECORDS OF A RUN

proc knivel::iip3::run_records {directory} {
    lmap path [knivel::measure::numbered_records $directory tones two-tone] {record $path}
}

proc knivel::iip3::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set result [intercept [run_records $::env(SIGNOFF_DIR)]]
    set worse [dict get $result worse]

    puts [format "iip3_dbm = %.4f" [dict get $result $worse iip3]]
    puts [format "iip3_lower_dbm = %.4f" [dict get $result lower iip3]]
    puts [format "iip3_upper_dbm = %.4f" [dict get $result upper iip3]]
    puts [format "fundamental_slope = %.4f" [dict get $result $worse fundamental_slope]]
    puts [format "im3_slope = %.4f" [dict get $result $worse im3_slope]]
    puts [format "gain_db = %.4f" [dict get $result gain_db]]
    set index 0
    foreach power [dict get $result powers] im3 [dict get $result $worse im3_dbc] \
            intercept [dict get $result $worse intercepts] {
        incr index
        puts [format "pin_dbm_%d = %.4f" $index $power]
        puts [format "im3_dbc_%d = %.4f" $index $im3]
        puts [format "iip3_dbm_%d = %.4f" $index $intercept]
    }
}

# A script that sources this file gets the procedures without a run.
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch knivel::iip3::main message]} {
        puts stderr "iip3: $message"
        exit 1
    }
}
