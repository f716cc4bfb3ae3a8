package require Tcl 8.6

namespace eval knivel::table {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc knivel::table::fail {message} {
    return -code error -level 2 -errorcode {KNIVEL TABLE} $message
}

# Returns the figures that a run log prints as "name = number", in the order printed, a
# measure's own line giving its first number. A name printed with no number, or twice with
# other numbers, fails.
proc knivel::table::figures {path} {
    variable number

    if {![file isfile $path]} {
        fail "$path: file not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set result {}
    foreach line [split $text \n] {
        if {![regexp {^([A-Za-z][A-Za-z0-9_]*)\s*=\s*(\S*)} [string trim $line] -> name value]} {
            continue
        }
        if {![regexp "^$number\$" $value]} {
            fail "$path: $name has no number ('$value')"
        }
        if {[dict exists $result $name] && [dict get $result $name] != $value} {
            fail "$path: $name printed twice, as [dict get $result $name] and $value"
        }
        dict set result $name $value
    }
    if {[dict size $result] == 0} {
        fail "$path: no figures"
    }
    return $result
}

# Returns a Markdown table of the figures of one bench, a row a figure and a column a
# corner, from the run logs under directory/spec/bench/corner. Every corner must print
# the same figures.
proc knivel::table::markdown {directory bench corners} {
    if {[llength $corners] == 0} {
        fail "no corners"
    }
    set columns {}
    foreach corner $corners {
        lappend columns [figures [file join $directory spec $bench $corner run.log]]
    }
    set names [dict keys [lindex $columns 0]]
    foreach corner $corners column $columns {
        set missing {}
        foreach name $names {
            if {![dict exists $column $name]} {
                lappend missing $name
            }
        }
        foreach name [dict keys $column] {
            if {$name ni $names} {
                lappend missing $name
            }
        }
        if {[llength $missing] > 0} {
            fail "$corner: figures not printed at every corner: [join $missing {, }]"
        }
    }

    set lines [list "| Figure | [join $corners { | }] |" "|---[string repeat {|---} [llength $corners]]|"]
    foreach name $names {
        set row {}
        foreach column $columns {
            lappend row [format %.4g [dict get $column $name]]
        }
        lappend lines "| $name | [join $row { | }] |"
    }
    join $lines \n
}

# tclsh meas/table.tcl DIRECTORY BENCH CORNER...
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh meas/table.tcl DIRECTORY BENCH CORNER..."
        exit 2
    }
    if {[catch {knivel::table::markdown [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} table]} {
        puts stderr $table
        exit 1
    }
    puts $table
}
