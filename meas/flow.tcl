package require Tcl 8.6
package require json

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval knivel::measure {
    namespace export route_violations corner_slacks latch_borrow flop_slack flow_figures
}

# ROUTE

# Reads the detailed router's final violation count from the flow's metrics of step 5_2_route.
proc knivel::measure::route_violations {path} {
    if {![file isfile $path]} {
        fail "$path: file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    if {[catch {json::json2dict $text} metrics]} {
        fail "$path: not JSON: $metrics"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} {
        fail "$path: no $key"
    }
    set count [dict get $metrics $key]
    if {![regexp {^[0-9]+$} $count]} {
        fail "$path: $key is not a count: $count"
    }
    return [scan $count %d]
}

# TIMING

# Returns the text of a report of flow/report.tcl, after checking that it was written for
# the corner named.
proc knivel::measure::corner_report {path corner} {
    if {![file isfile $path]} {
        fail "$path: file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set named [regexp -all -line -inline {^corner (\S+)$} $text]
    if {[llength $named] != 2 || [lindex $named 1] ne $corner} {
        fail "$path: not a report of corner $corner"
    }
    return $text
}

# Reads a report of flow/report.tcl, written for one corner, and returns its worst setup
# and hold slack in ns.
proc knivel::measure::corner_slacks {path corner} {
    variable number

    set text [corner_report $path $corner]

    set result {}
    foreach {key check} {setup max hold min} {
        set lines [regexp -all -line -inline "^worst slack $check\\M.*$" $text]
        if {[llength $lines] != 1} {
            fail "$path: [llength $lines] lines of worst slack $check, expected 1"
        }
        if {![regexp "^worst slack $check ($number)$" [lindex $lines 0] -> slack]} {
            fail "$path: unreadable line: [lindex $lines 0]"
        }
        dict set result $key [expr {double($slack)}]
    }
    return $result
}

# Reads the latch borrowing section of a report of flow/report.tcl, and returns the largest
# time borrowed by a latch and the least window that a latch has left (its max time borrow
# less its actual time borrow), both in ns. The section holds one borrowing path a latch,
# each with OpenSTA's time borrowing information.
proc knivel::measure::latch_borrow {path corner} {
    variable number

    set lines [split [corner_report $path $corner] \n]

    # section
    set begins [lsearch -all -regexp $lines {^begin latch borrowing\M}]
    set ends [lsearch -all -regexp $lines {^end latch borrowing\M}]
    if {[llength $begins] != 1 || [llength $ends] != 1} {
        fail "$path: [llength $begins] beginnings and [llength $ends] ends of the latch borrowing section, expected 1 each"
    }
    set begin [lindex $begins 0]
    set end [lindex $ends 0]
    if {![regexp {^begin latch borrowing ([0-9]+)$} [lindex $lines $begin] -> count]} {
        fail "$path: unreadable line: [lindex $lines $begin]"
    }
    if {[lindex $lines $end] ne "end latch borrowing"} {
        fail "$path: unreadable line: [lindex $lines $end]"
    }
    if {$end < $begin} {
        fail "$path: the latch borrowing section ends before it begins"
    }
    set count [scan $count %d]
    if {$count == 0} {
        fail "$path: the report names no latch"
    }
    set section [lrange $lines $begin+1 $end-1]

    # one block of time borrowing information a latch
    set headers [lsearch -all -regexp $section {^\s*Time Borrowing Information\s*$}]
    if {[llength $headers] != $count} {
        fail "$path: [llength $headers] blocks of time borrowing information for $count latches"
    }
    set borrows {}
    set windows {}
    foreach first $headers last [concat [lrange $headers 1 end] [llength $section]] {
        set block [lrange $section $first [expr {$last - 1}]]
        set values {}
        foreach name {max actual} {
            set found [lsearch -all -inline -regexp $block "^\\s*$name time borrow\\M"]
            if {[llength $found] != 1} {
                fail "$path: [llength $found] lines of $name time borrow in a block of time borrowing information, expected 1"
            }
            if {![regexp "^\\s*$name time borrow\\s+($number)\\s*$" [lindex $found 0] -> value]} {
                fail "$path: unreadable line: [string trim [lindex $found 0]]"
            }
            dict set values $name [expr {double($value)}]
        }
        lappend borrows [dict get $values actual]
        lappend windows [expr {[dict get $values max] - [dict get $values actual]}]
    }
    return [list borrow [tcl::mathfunc::max {*}$borrows] window [tcl::mathfunc::min {*}$windows]]
}

# Reads a report of flow/report.tcl, written for one corner, and returns the worst setup
# slack in ns over every endpoint but the latches.
proc knivel::measure::flop_slack {path corner} {
    variable number

    set text [corner_report $path $corner]
    set lines [regexp -all -line -inline {^flip-flop worst slack max\M.*$} $text]
    if {[llength $lines] != 1} {
        fail "$path: [llength $lines] lines of flip-flop worst slack max, expected 1"
    }
    if {![regexp "^flip-flop worst slack max ($number)$" [lindex $lines 0] -> slack]} {
        fail "$path: unreadable line: [lindex $lines 0]"
    }
    return [expr {double($slack)}]
}

# FIGURES

# Returns the bench's figures from a work folder of flow/run.sh, each the worst over the
# slow and fast corners: the largest latch borrow, and the least of every slack and of the
# latch's remaining window.
proc knivel::measure::flow_figures {work} {
    set run [file join sky130hd knivel_sar base]

    set violations [route_violations [file join $work logs $run 5_2_route.json]]

    set setup {}
    set hold {}
    set borrow {}
    set window {}
    set flop {}
    foreach corner {slow fast} {
        set report [file join $work reports $run timing_$corner.rpt]
        set slacks [corner_slacks $report $corner]
        lappend setup [dict get $slacks setup]
        lappend hold [dict get $slacks hold]
        set latch [latch_borrow $report $corner]
        lappend borrow [dict get $latch borrow]
        lappend window [dict get $latch window]
        lappend flop [flop_slack $report $corner]
    }

    return [list route_violations $violations \
        setup_slack_ns [tcl::mathfunc::min {*}$setup] \
        hold_slack_ns [tcl::mathfunc::min {*}$hold] \
        latch_borrow_ns [tcl::mathfunc::max {*}$borrow] \
        latch_window_ns [tcl::mathfunc::min {*}$window] \
        flop_setup_slack_ns [tcl::mathfunc::min {*}$flop]]
}
