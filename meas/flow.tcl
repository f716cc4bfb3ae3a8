package require Tcl 8.6
package require json

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval knivel::measure {
    namespace export route_violations corner_slacks latch_borrow flop_slack gain_delay flow_figures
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

# Returns the lines of one section of a report of flow/report.tcl, between its lines
# "begin NAME COUNT" and "end NAME", and the count, which must name at least one item.
proc knivel::measure::report_section {path corner name item} {
    set lines [split [corner_report $path $corner] \n]

    set begins [lsearch -all -regexp $lines "^begin $name\\M"]
    set ends [lsearch -all -regexp $lines "^end $name\\M"]
    if {[llength $begins] != 1 || [llength $ends] != 1} {
        fail "$path: [llength $begins] beginnings and [llength $ends] ends of the $name section, expected 1 each"
    }
    set begin [lindex $begins 0]
    set end [lindex $ends 0]
    if {![regexp "^begin $name (\[0-9\]+)\$" [lindex $lines $begin] -> count]} {
        fail "$path: unreadable line: [lindex $lines $begin]"
    }
    if {[lindex $lines $end] ne "end $name"} {
        fail "$path: unreadable line: [lindex $lines $end]"
    }
    if {$end < $begin} {
        fail "$path: the $name section ends before it begins"
    }
    set count [scan $count %d]
    if {$count == 0} {
        fail "$path: the report names no $item"
    }
    list [lrange $lines $begin+1 $end-1] $count
}

# Reads the latch borrowing section of a report of flow/report.tcl, and returns the largest
# time borrowed by a latch and the least window that a latch has left (its max time borrow
# less its actual time borrow), both in ns. The section holds one borrowing path a latch,
# each with OpenSTA's time borrowing information.
proc knivel::measure::latch_borrow {path corner} {
    variable number

    lassign [report_section $path $corner {latch borrowing} latch] section count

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

# GAIN STEP

# Reads the gain delay section of a report of flow/report.tcl, which holds the worst max-delay
# path from the gain pins to each island enable, and returns the largest delay in ns with its
# start and end points. The delay runs from the path's input external delay point, so that it
# counts the driving cell of the SDC, to its data arrival at the enable, which is what the
# SDC's set_max_delay bounds.
proc knivel::measure::gain_delay {path corner} {
    variable number

    lassign [report_section $path $corner {gain delay} {island enable}] section count

    # one path an enable
    set starts [lsearch -all -regexp $section {^Startpoint:}]
    if {[llength $starts] != $count} {
        fail "$path: [llength $starts] gain delay paths for $count island enables"
    }
    set worst {}
    foreach first $starts last [concat [lrange $starts 1 end] [llength $section]] {
        set block [lrange $section $first [expr {$last - 1}]]

        if {![regexp {^Startpoint: (\S+)} [lindex $block 0] -> startpoint]} {
            fail "$path: unreadable line: [lindex $block 0]"
        }
        set found [lsearch -all -inline -regexp $block {^Endpoint:}]
        if {[llength $found] != 1} {
            fail "$path: [llength $found] endpoints in the gain delay path from $startpoint, expected 1"
        }
        if {![regexp {^Endpoint: (\S+)} [lindex $found 0] -> endpoint]} {
            fail "$path: unreadable line: [lindex $found 0]"
        }

        set found [lsearch -all -inline -regexp $block {\minput external delay\s*$}]
        if {[llength $found] != 1} {
            fail "$path: [llength $found] input external delay lines in the gain delay path to $endpoint, expected 1"
        }
        if {![regexp "^\\s*$number\\s+($number)\\s+\[\\^v\]\\s+input external delay\\s*$" [lindex $found 0] -> start]} {
            fail "$path: unreadable line: [string trim [lindex $found 0]]"
        }

        # The arrival appears twice, on the data path and again negated in the slack sum.
        set found [lsearch -all -inline -regexp $block {\mdata arrival time\s*$}]
        if {[llength $found] != 2} {
            fail "$path: [llength $found] data arrival time lines in the gain delay path to $endpoint, expected 2"
        }
        set arrivals {}
        foreach line $found {
            if {![regexp "^\\s*($number)\\s+data arrival time\\s*$" $line -> arrival]} {
                fail "$path: unreadable line: [string trim $line]"
            }
            lappend arrivals [expr {double($arrival)}]
        }
        lassign $arrivals arrival negated
        if {$negated != -$arrival} {
            fail "$path: the gain delay path to $endpoint arrives at $arrival and $negated"
        }

        set delay [expr {$arrival - double($start)}]
        if {$worst eq "" || $delay > [dict get $worst delay]} {
            set worst [list delay $delay startpoint $startpoint endpoint $endpoint]
        }
    }
    return $worst
}

# FIGURES

# Returns the bench's figures from a work folder of flow/run.sh, each the worst over the
# slow and fast corners: the largest latch borrow and gain delay, and the least of every slack
# and of the latch's remaining window.
proc knivel::measure::flow_figures {work} {
    set run [file join sky130hd knivel_sar base]

    set violations [route_violations [file join $work logs $run 5_2_route.json]]

    set setup {}
    set hold {}
    set borrow {}
    set window {}
    set flop {}
    set gain {}
    foreach corner {slow fast} {
        set report [file join $work reports $run timing_$corner.rpt]
        set slacks [corner_slacks $report $corner]
        lappend setup [dict get $slacks setup]
        lappend hold [dict get $slacks hold]
        set latch [latch_borrow $report $corner]
        lappend borrow [dict get $latch borrow]
        lappend window [dict get $latch window]
        lappend flop [flop_slack $report $corner]
        lappend gain [dict get [gain_delay $report $corner] delay]
    }

    return [list route_violations $violations \
        setup_slack_ns [tcl::mathfunc::min {*}$setup] \
        hold_slack_ns [tcl::mathfunc::min {*}$hold] \
        latch_borrow_ns [tcl::mathfunc::max {*}$borrow] \
        latch_window_ns [tcl::mathfunc::min {*}$window] \
        flop_setup_slack_ns [tcl::mathfunc::min {*}$flop] \
        gain_delay_ns [tcl::mathfunc::max {*}$gain]]
}
