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
