source [file join [file dirname [file normalize [info script]]] common.tcl]

proc run_bench {settings} {
    run_script [file join $::root benches model.tcl] $settings
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test bench-no-directory {an unset SIGNOFF_DIR fails} -body {
    run_bench {}
} -result {status 1 stdout {} stderr {model bench: SIGNOFF_DIR is not set}}

test bench-missing-header {a missing header fails} -body {
    set directory [folder missing_header]
    run_bench [list SIGNOFF_DIR $directory SIGNOFF_HEADER [file join $directory absent.spice] \
        SIGNOFF_NETLIST [write_file [file join $directory cells.spice] "* no cells"] SIGNOFF_CORNER tt_027C_1v80]
} -match glob -result {status 1 stdout {} stderr {model bench: missing */missing_header/absent.spice}}

# The header points at a kit that is not there, so the first transistor run stops at
# its include.
test bench-failed-run {a failed simulation fails with no figure} -body {
    set directory [folder failed_run]
    set header [write_file [file join $directory header.spice] ".include /opt/nokit/models.spice\n.param vdd=1.8"]
    set netlist [write_file [file join $directory cells.spice] "* no cells"]
    run_bench [list SIGNOFF_DIR $directory SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_CORNER tt_027C_1v80]
} -match glob -result {status 1 stdout {} stderr {model bench: transistor.spice: *nokit/models.spice* (see */failed_run/transistor.log)}}

finish
