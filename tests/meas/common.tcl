source [file join [file dirname [file normalize [info script]]] .. common.tcl]

set cases [file join $root tests cases meas]
source [file join $root meas measure.tcl]
make_scratch meas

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

proc run_entry {script settings} {
    run_script [file join $::root meas $script] $settings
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
