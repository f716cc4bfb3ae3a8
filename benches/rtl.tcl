set root [file dirname [file dirname [file normalize [info script]]]]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build rtl bench]
}

set benches {knivel_sar_tb knivel_sar_reset_tb}
set figures {failures unknown_outputs}

proc stop {message} {
    puts stderr "rtl bench: $message"
    exit 1
}

proc run {log args} {
    set status [catch {exec -ignorestderr -- {*}$args 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        stop "[file tail [lindex $args 0]] failed, see $log"
    }
    return $output
}

# TOOLS AND SOURCES
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        stop "$tool not found on PATH"
    }
}

set design [list [file join $root rtl knivel_sar.sv] [file join $root rtl knivel_gain.sv]]
set model [file join $root tests rtl knivel_trim_model.sv]
foreach path [list {*}$design $model] {
    if {![file isfile $path]} {
        stop "missing $path"
    }
}

file mkdir $work

# BENCHES
foreach figure $figures {
    set total($figure) 0
}

foreach bench $benches {
    set source [file join $root tests rtl $bench.sv]
    if {![file isfile $source]} {
        stop "missing $source"
    }

    set image [file join $work $bench.vvp]
    file delete $image
    run [file join $work $bench.compile.log] iverilog -g2012 -o $image -s $bench {*}$design $model $source
    set output [run [file join $work $bench.log] vvp -n $image]

    foreach figure $figures {
        set matches [regexp -all -line -inline "^$figure\\M.*$" $output]
        if {[llength $matches] != 1} {
            stop "$bench printed [llength $matches] lines for $figure, expected 1"
        }
        if {![regexp "^$figure = (\[0-9\]+)$" [lindex $matches 0] -> count]} {
            stop "$bench printed an unreadable line: [lindex $matches 0]"
        }
        incr total($figure) $count
    }

    set misses [regexp -all -line -inline {^(?:FAIL|UNKNOWN).*$} $output]
    foreach line [lrange $misses 0 19] {
        puts stderr "$bench: $line"
    }
    if {[llength $misses] > 20} {
        puts stderr "$bench: [expr {[llength $misses] - 20}] more in [file join $work $bench.log]"
    }
}

foreach figure $figures {
    puts "$figure = $total($figure)"
}
