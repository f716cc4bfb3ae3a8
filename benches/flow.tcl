set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas flow.tcl]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}

proc stop {message} {
    puts stderr "flow bench: $message"
    exit 1
}

# FLOW
file mkdir $work
set log [file join $work flow.log]
if {[catch {exec -ignorestderr -- bash [file join $root flow run.sh] $work > $log 2>@1}]} {
    stop "flow/run.sh failed, see $log"
}

# FIGURES
if {[catch {knivel::measure::flow_figures $work} figures]} {
    stop $figures
}
puts "route_violations = [dict get $figures route_violations]"
puts [format "setup_slack_ns = %.4f" [dict get $figures setup_slack_ns]]
puts [format "hold_slack_ns = %.4f" [dict get $figures hold_slack_ns]]

# The setup slack above is that of the comparator clock gate's latch, which OpenSTA gives zero
# slack while it borrows. These give the borrow, the window left and the flip-flop paths' slack.
puts [format "latch_borrow_ns = %.4f" [dict get $figures latch_borrow_ns]]
puts [format "latch_window_ns = %.4f" [dict get $figures latch_window_ns]]
puts [format "flop_setup_slack_ns = %.4f" [dict get $figures flop_setup_slack_ns]]

# The largest delay from the gain pins to the island enables, counted from the input of the
# driving cell that the SDC puts on the gain pins, as its set_max_delay counts it.
puts [format "gain_delay_ns = %.4f" [dict get $figures gain_delay_ns]]
