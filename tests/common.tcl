package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# Makes an empty scratch folder for one area's tests, removed again by finish.
proc make_scratch {area} {
    set temporaryRoot [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set ::scratch [file join $temporaryRoot knivel-$area-[pid]]
    file delete -force $::scratch
    file mkdir $::scratch
    return $::scratch
}

proc near {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch near near

# Runs a Tcl script in a child tclsh with only the given SIGNOFF variables set, and
# returns its exit status, standard output and standard error.
proc run_script {script settings} {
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
        exec [info nameofexecutable] $script > $output 2> $errors
    } message options]

    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved

    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "could not run [file tail $script]: $message"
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

proc finish {} {
    cleanupTests
    file delete -force $::scratch
}
