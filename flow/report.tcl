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
