package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases meas]
source [file join $root meas measure.tcl]

set temporaryRoot [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $temporaryRoot knivel-meas-[pid]]
file delete -force $scratch
file mkdir $scratch

proc near {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch near near

proc case {args} {
    file join $::cases {*}$args
}

# SYNTHETIC RECORDS

proc write_wrdata {path names rows} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format %15.8e $value]
        }
        puts $channel " [join $fields { }]"
    }
    close $channel
    return $path
}

# Writes a record of one or more sines as wrdata would, times rounded to nine
# significant digits. Each signal is a list of {amplitude phase} pairs, one per harmonic,
# after a leading offset.
proc write_tones {path frequency start step count signals} {
    set pi [expr {acos(-1.0)}]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$start + $i * $step}]
        set row [list $t]
        foreach signal $signals {
            set value [lindex $signal 0]
            set harmonic 0
            foreach {amplitude phase} [lrange $signal 1 end] {
                incr harmonic
                set value [expr {$value + $amplitude * sin(2.0 * $pi * $harmonic * $frequency * ($t - $start) + $phase)}]
            }
            lappend row $value
        }
        lappend rows $row
    }
    set names [list time]
    for {set k 1} {$k <= [llength $signals]} {incr k} {
        lappend names v(s$k)
    }
    write_wrdata $path $names $rows
}

# ENTRY SCRIPTS

# Runs an entry script in a child tclsh with only the given SIGNOFF variables set, and
# returns its exit status, standard output and standard error.
proc run_entry {script settings} {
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
        exec [info nameofexecutable] [file join $::root meas $script] > $output 2> $errors
    } message options]

    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved

    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "could not run $script: $message"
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

proc copy_case {name args} {
    set directory [file join $::scratch $name]
    file delete -force $directory
    file mkdir $directory
    foreach path $args {
        file copy $path $directory
    }
    return $directory
}

proc finish {} {
    cleanupTests
    file delete -force $::scratch
}
