package require Tcl 8.6
package require json

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval knivel::measure {
    namespace export route_violations corner_slacks flow_figures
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

# Reads a report of flow/report.tcl, written for one corner, and returns its worst setup
# and hold slack in ns.
proc knivel::measure::corner_slacks {path corner} {
    variable number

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

# FIGURES

# Returns the bench's three figures from a work folder of flow/run.sh, the slacks being the
# worst over the slow and fast corners.
proc knivel::measure::flow_figures {work} {
    set run [file join sky130hd knivel_sar base]

    set violations [route_violations [file join $work logs $run 5_2_route.json]]

    set setup {}
    set hold {}
    foreach corner {slow fast} {
        set slacks [corner_slacks [file join $work reports $run timing_$corner.rpt] $corner]
        lappend setup [dict get $slacks setup]
        lappend hold [dict get $slacks hold]
    }

    return [list route_violations $violations \
        setup_slack_ns [tcl::mathfunc::min {*}$setup] \
        hold_slack_ns [tcl::mathfunc::min {*}$hold]]
}
