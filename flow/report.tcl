set corner $::env(REPORT_CORNER)
set report [file join $::env(REPORTS_DIR) timing_$corner.rpt]
file delete $report

# LOAD
# Load this corner's Liberty alone, because a generated clock's latency mixes the corners of one session.
define_corners $corner
foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
}
read_db [file join $::env(RESULTS_DIR) 6_final.odb]
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef [file join $::env(RESULTS_DIR) 6_final.spef]

# REPORT
set channel [open $report w]
puts $channel "corner $corner"
puts $channel "liberty $::env([string toupper $corner]_LIB_FILES)"
puts $channel "sdc $::env(SDC_FILE)"
close $channel

report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
check_setup -verbose >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_checks -path_delay max -group_path_count 3 -format end >> $report
report_checks -path_delay min -group_path_count 3 -format end >> $report
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} >> $report
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} >> $report

# LATCH BORROWING
# OpenSTA gives a path that borrows into a latch zero slack, so the worst setup slack above
# reads 0 whatever the margin. Report each latch's borrowing path in full, whose "actual time
# borrow" and "max time borrow" lines give the borrow and the window that remains.
set latches [all_registers -level_sensitive -data_pins]
set channel [open $report a]
puts $channel "begin latch borrowing [llength $latches]"
close $channel
if {[llength $latches] > 0} {
    report_checks -path_delay max -to $latches -group_path_count [llength $latches] -endpoint_path_count 1 -format full -digits 4 >> $report
}
set channel [open $report a]
puts $channel "end latch borrowing"
close $channel

# GAIN STEP
# Report the worst path from the gain pins to each island enable in full. Its data arrival
# less the time of its input external delay point is the delay that the SDC bounds, which
# counts the driving cell of the gain pins.
set gain_pins [get_ports {gain[*]}]
set enables [get_ports {through_enable[*] dump_enable[*]}]
set enable_names [lmap enable $enables {get_full_name $enable}]
set channel [open $report a]
puts $channel "begin gain delay [llength $enables]"
close $channel
if {[llength $gain_pins] > 0 && [llength $enables] > 0} {
    report_checks -path_delay max -from $gain_pins -to $enables -group_path_count [llength $enables] -endpoint_path_count 1 -format full -digits 4 >> $report
}
set channel [open $report a]
puts $channel "end gain delay"
close $channel

# FLIP-FLOP PATHS
# The worst setup slack over every endpoint but the latches and the island enables. No timed
# path starts at the comparator clock gate's latch, so each of these paths starts or ends at a
# flip-flop.
set worst {}
foreach path_end [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1] {
    if {[$path_end is_latch_check] || [get_full_name [$path_end pin]] in $enable_names} {
        continue
    }
    set slack [get_property $path_end slack]
    if {$worst eq "" || $slack < $worst} {
        set worst $slack
        set worst_endpoint [get_full_name [$path_end pin]]
    }
}
set channel [open $report a]
if {$worst eq ""} {
    puts $channel "flip-flop worst slack max none"
} else {
    puts $channel [format "flip-flop worst slack max %.4f" $worst]
    puts $channel "flip-flop worst endpoint $worst_endpoint"
}
close $channel
