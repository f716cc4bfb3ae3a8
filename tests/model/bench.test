source [file join [file dirname [file normalize [info script]]] common.tcl]

# Runs the model bench in a child tclsh with only the given SIGNOFF variables set, and
# returns its exit status, standard output and standard error.
proc run_bench {settings} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    dict for {name value} $settings {
        set ::env($name) $value
    }

    set output [file join $::scratch stdout.txt]
    set errors [file join $::scratch stderr.txt]
    set status [catch {
        exec [info nameofexecutable] [file join $::root benches model.tcl] > $output 2> $errors
    } message options]

    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved

    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "could not run the bench: $message"
        }
        set status [lindex $code 2]
    }
    set result [list status $status]
    foreach {key path} [list stdout $output stderr $errors] {
        set channel [open $path r]
        dict set result $key [string trim [read $channel]]
        close $channel
    }
    return $result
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
