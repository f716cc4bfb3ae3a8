package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases flow]
source [file join $root meas flow.tcl]

namespace import knivel::measure::*

proc case {args} {
    file join $::cases {*}$args
}

# ROUTE

test route-clean {the final count, not an iteration's} -body {
    route_violations [case route clean.json]
} -result 0

test route-three {a count of three} -body {
    route_violations [case route three.json]
} -result 3

test route-no-count {metrics without the final count fail} -body {
    route_violations [case route no_count.json]
} -returnCodes error -match glob -result {*/no_count.json: no detailedroute__route__drc_errors}

test route-fraction {a count that is not a whole number fails} -body {
    route_violations [case route fraction.json]
} -returnCodes error -match glob -result {*/fraction.json: detailedroute__route__drc_errors is not a count: 0.5}

test route-cut {a file cut short fails} -body {
    route_violations [case route cut.json]
} -returnCodes error -match glob -result {*/cut.json: not JSON: *}

test route-missing {a missing file fails} -body {
    route_violations [case route absent.json]
} -returnCodes error -match glob -result {*/absent.json: file not found}

# CORNER REPORTS

test corner-known {setup and hold of one corner} -body {
    corner_slacks [case timing slow.rpt] slow
} -result {setup 16.9812 hold 0.6996}

test corner-negative {a negative slack keeps its sign} -body {
    corner_slacks [case timing negative.rpt] fast
} -result {setup 19.02 hold -0.125}

test corner-other {a report of another corner fails} -body {
    corner_slacks [case timing slow.rpt] fast
} -returnCodes error -match glob -result {*/slow.rpt: not a report of corner fast}

test corner-no-hold {a report without hold slack fails} -body {
    corner_slacks [case timing no_hold.rpt] slow
} -returnCodes error -match glob -result {*/no_hold.rpt: 0 lines of worst slack min, expected 1}

test corner-twice {two setup slacks fail} -body {
    corner_slacks [case timing twice.rpt] slow
} -returnCodes error -match glob -result {*/twice.rpt: 2 lines of worst slack max, expected 1}

test corner-garbled {a garbled number fails} -body {
    corner_slacks [case timing garbled.rpt] slow
} -returnCodes error -match glob -result {*/garbled.rpt: unreadable line: worst slack max 16.98.12}

test corner-unconstrained {an unconstrained design fails} -body {
    corner_slacks [case timing unconstrained.rpt] slow
} -returnCodes error -match glob -result {*/unconstrained.rpt: unreadable line: worst slack max INF}

test corner-missing {a missing report fails} -body {
    corner_slacks [case timing absent.rpt] slow
} -returnCodes error -match glob -result {*/absent.rpt: file not found}

# FIGURES

test figures-slow-setup {setup worst at slow, hold worst at fast} -body {
    flow_figures [case slow_setup]
} -result {route_violations 0 setup_slack_ns 12.5 hold_slack_ns 0.21}

test figures-fast-setup {setup worst at fast, hold worst at slow} -body {
    flow_figures [case fast_setup]
} -result {route_violations 3 setup_slack_ns 7.5 hold_slack_ns 0.05}

test figures-no-fast {a work folder without the fast report fails} -body {
    flow_figures [case no_fast]
} -returnCodes error -match glob -result {*/no_fast/reports/sky130hd/knivel_sar/base/timing_fast.rpt: file not found}

test figures-empty {an empty work folder fails} -body {
    flow_figures [case absent]
} -returnCodes error -match glob -result {*/absent/logs/sky130hd/knivel_sar/base/5_2_route.json: file not found}

cleanupTests
