source [file join [file dirname [file normalize [info script]]] .. common.tcl]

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

# LATCH BORROWING

test borrow-known {the latch's borrow and remaining window of a real report, not the two-digit copy above the section} -body {
    set latch [latch_borrow [case timing borrow.rpt] slow]
    list [dict get $latch borrow] [near {49.0077 1e-9} [dict get $latch window]]
} -result {1.3475 1}

test borrow-two {the largest borrow and the least window over two latches} -body {
    latch_borrow [case timing borrow_two.rpt] slow
} -result {borrow 1.5 window 48.5}

test borrow-other {a report of another corner fails} -body {
    latch_borrow [case timing borrow.rpt] fast
} -returnCodes error -match glob -result {*/borrow.rpt: not a report of corner fast}

test borrow-no-section {a report without the latch section fails} -body {
    latch_borrow [case timing borrow_no_section.rpt] slow
} -returnCodes error -match glob -result {*/borrow_no_section.rpt: 0 beginnings and 0 ends of the latch borrowing section, expected 1 each}

test borrow-old-report {a report written before the section existed fails} -body {
    latch_borrow [case timing slow.rpt] slow
} -returnCodes error -match glob -result {*/slow.rpt: 0 beginnings and 0 ends of the latch borrowing section, expected 1 each}

test borrow-cut {a section without its end fails} -body {
    latch_borrow [case timing borrow_cut.rpt] slow
} -returnCodes error -match glob -result {*/borrow_cut.rpt: 1 beginnings and 0 ends of the latch borrowing section, expected 1 each}

test borrow-no-latch {a section that names no latch fails} -body {
    latch_borrow [case timing no_latch.rpt] slow
} -returnCodes error -match glob -result {*/no_latch.rpt: the report names no latch}

test borrow-count {a section with fewer blocks than latches fails} -body {
    latch_borrow [case timing borrow_count.rpt] slow
} -returnCodes error -match glob -result {*/borrow_count.rpt: 1 blocks of time borrowing information for 2 latches}

test borrow-no-max {a block without its max time borrow fails} -body {
    latch_borrow [case timing borrow_no_max.rpt] slow
} -returnCodes error -match glob -result {*/borrow_no_max.rpt: 0 lines of max time borrow in a block of time borrowing information, expected 1}

test borrow-garbled {a garbled borrow fails} -body {
    latch_borrow [case timing borrow_garbled.rpt] slow
} -returnCodes error -match glob -result {*/borrow_garbled.rpt: unreadable line: actual time borrow                      1.34.75}

test borrow-missing {a missing report fails} -body {
    latch_borrow [case timing absent.rpt] slow
} -returnCodes error -match glob -result {*/absent.rpt: file not found}

# FLIP-FLOP PATHS

test flop-known {the worst setup slack of every path but the latch's} -body {
    flop_slack [case timing borrow.rpt] slow
} -result 8.8365

test flop-without-latch-section {the flip-flop line is read on its own} -body {
    flop_slack [case timing borrow_no_section.rpt] slow
} -result 8.8365

test flop-other {a report of another corner fails} -body {
    flop_slack [case timing borrow.rpt] fast
} -returnCodes error -match glob -result {*/borrow.rpt: not a report of corner fast}

test flop-no-line {a report without the flip-flop slack fails} -body {
    flop_slack [case timing borrow_no_flop.rpt] slow
} -returnCodes error -match glob -result {*/borrow_no_flop.rpt: 0 lines of flip-flop worst slack max, expected 1}

test flop-none {a report where no flip-flop path was timed fails} -body {
    flop_slack [case timing flop_garbled.rpt] slow
} -returnCodes error -match glob -result {*/flop_garbled.rpt: unreadable line: flip-flop worst slack max none}

test flop-old-report {a report written before the flip-flop line existed fails} -body {
    flop_slack [case timing slow.rpt] slow
} -returnCodes error -match glob -result {*/slow.rpt: 0 lines of flip-flop worst slack max, expected 1}

# GAIN STEP

test gain-known {the largest delay of a real report, from the input external delay point to the enable} -body {
    set gain [gain_delay [case timing gain.rpt] slow]
    list [dict get $gain delay] [dict get $gain startpoint] [dict get $gain endpoint]
} -result {1.8896 {gain[1]} {dump_enable[0]}}

test gain-input-delay {the time of the input external delay point is taken off, so the later arrival need not be the larger delay} -body {
    gain_delay [case timing gain_input_delay.rpt] slow
} -result {delay 1.75 startpoint {gain[1]} endpoint {dump_enable[0]}}

test gain-other {a report of another corner fails} -body {
    gain_delay [case timing gain.rpt] fast
} -returnCodes error -match glob -result {*/gain.rpt: not a report of corner fast}

test gain-no-section {a report written before the section existed fails} -body {
    gain_delay [case timing borrow.rpt] slow
} -returnCodes error -match glob -result {*/borrow.rpt: 0 beginnings and 0 ends of the gain delay section, expected 1 each}

test gain-cut {a section without its end fails} -body {
    gain_delay [case timing gain_cut.rpt] slow
} -returnCodes error -match glob -result {*/gain_cut.rpt: 1 beginnings and 0 ends of the gain delay section, expected 1 each}

test gain-no-enable {a section that names no enable fails} -body {
    gain_delay [case timing gain_no_enable.rpt] slow
} -returnCodes error -match glob -result {*/gain_no_enable.rpt: the report names no island enable}

test gain-count {a section with fewer paths than enables fails} -body {
    gain_delay [case timing gain_count.rpt] slow
} -returnCodes error -match glob -result {*/gain_count.rpt: 2 gain delay paths for 3 island enables}

test gain-garbled {a garbled arrival fails} -body {
    gain_delay [case timing gain_garbled.rpt] slow
} -returnCodes error -match glob -result {*/gain_garbled.rpt: unreadable line: 1.50.00   data arrival time}

test gain-mismatch {an arrival that the slack sum contradicts fails} -body {
    gain_delay [case timing gain_mismatch.rpt] slow
} -returnCodes error -match glob -result {*/gain_mismatch.rpt: the gain delay path to dump_enable\[0\] arrives at 1.5 and -1.05}

test gain-no-external {a path without its input external delay point fails} -body {
    gain_delay [case timing gain_no_external.rpt] slow
} -returnCodes error -match glob -result {*/gain_no_external.rpt: 0 input external delay lines in the gain delay path to dump_enable\[0\], expected 1}

test gain-missing {a missing report fails} -body {
    gain_delay [case timing absent.rpt] slow
} -returnCodes error -match glob -result {*/absent.rpt: file not found}

# FIGURES

test figures-slow-setup {setup, borrow, flip-flop slack and gain delay worst at slow; hold and window worst at fast} -body {
    flow_figures [case slow_setup]
} -result {route_violations 0 setup_slack_ns 12.5 hold_slack_ns 0.21 latch_borrow_ns 1.5 latch_window_ns 48.5 flop_setup_slack_ns 8.75 gain_delay_ns 1.75}

test figures-fast-setup {setup, borrow, flip-flop slack and gain delay worst at fast; hold and window worst at slow} -body {
    flow_figures [case fast_setup]
} -result {route_violations 3 setup_slack_ns 7.5 hold_slack_ns 0.05 latch_borrow_ns 2.0 latch_window_ns 48.75 flop_setup_slack_ns 7.25 gain_delay_ns 1.25}

test figures-no-gain {a work folder whose fast report has no gain delay section fails} -body {
    flow_figures [case no_gain]
} -returnCodes error -match glob -result {*/no_gain/reports/sky130hd/knivel_sar/base/timing_fast.rpt: 0 beginnings and 0 ends of the gain delay section, expected 1 each}

test figures-no-fast {a work folder without the fast report fails} -body {
    flow_figures [case no_fast]
} -returnCodes error -match glob -result {*/no_fast/reports/sky130hd/knivel_sar/base/timing_fast.rpt: file not found}

test figures-empty {an empty work folder fails} -body {
    flow_figures [case absent]
} -returnCodes error -match glob -result {*/absent/logs/sky130hd/knivel_sar/base/5_2_route.json: file not found}

cleanupTests
