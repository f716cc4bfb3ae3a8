source [file join [file dirname [file normalize [info script]]] .. meas common.tcl]

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return "no $name in: $output"
    }
    return $value
}

# SYNTHETIC RUNS

# The pins step 00 to 11 at 100 ns, 11 to 00 at 400 ns and 00 to 01 at 700 ns with 1 ns
# ramps at 1.8 V, and the enables follow 0.4 ns after each pin's midpoint with 0.2 ns
# ramps. The Lout current approaches 4, 0.5, 4 and 2 mA with the time constant given for
# each step, from its enable edge, so it settles within 2% after tau*ln(|start - final|/(0.02*final)).
proc ramp {t start width low high} {
    expr {$t <= $start ? $low : ($t >= $start + $width ? $high : $low + ($high - $low) * ($t - $start) / $width)}
}

proc level {t edges width} {
    set value 0.0
    set state 0
    foreach {time target} $edges {
        if {$t > $time} {
            set value [ramp $t $time $width [expr {1.8 * $state}] [expr {1.8 * $target}]]
            set state $target
        }
    }
    return $value
}

proc write_run {name taus {enablesMove 1} {step 0.1e-9}} {
    set directory [copy_case $name]
    set pinEdges {100e-9 400e-9 700e-9}
    set modes {00 11 00 01}
    set currents {4e-3 0.5e-3 4e-3 2e-3}
    set throughs {00 {1 1 1} 11 {0 0 0} 01 {0 1 1}}
    set rows {}
    set count [expr {round(1000e-9 / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set gain1 [level $t {99.5e-9 1 399.5e-9 0} 1e-9]
        set gain0 [level $t {99.5e-9 1 399.5e-9 0 699.5e-9 1} 1e-9]

        set k 0
        foreach edge $pinEdges {
            if {$t >= $edge + 0.4e-9} {incr k}
        }
        set enableRows {}
        foreach group {0 1 2} {
            set edges {}
            set state 1
            foreach edge $pinEdges mode [lrange $modes 1 end] {
                set target [expr {$enablesMove ? [lindex [dict get $throughs $mode] $group] : 1}]
                lappend edges [expr {$edge + 0.3e-9}] $target
            }
            set through [expr {[level $t [concat {-1 1} $edges] 0.2e-9]}]
            lappend enableRows $through
        }
        set dumps [lmap value $enableRows {expr {1.8 - $value}}]

        set current [lindex $currents 0]
        for {set j 1} {$j <= $k} {incr j} {
            set start [expr {[lindex $pinEdges [expr {$j - 1}]] + 0.4e-9}]
            set previous [lindex $currents [expr {$j - 1}]]
            set final [lindex $currents $j]
            if {$j < $k} {
                continue
            }
            set current [expr {$final + ($previous - $final) * exp(-($t - $start) / [lindex $taus [expr {$j - 1}]])}]
        }
        lappend rows [list $t $gain1 $gain0 {*}$enableRows {*}$dumps $current]
    }
    write_wrdata [file join $directory step.txt] \
        {time v(gain1) v(gain0) v(through4) v(through2) v(through1) v(dump4) v(dump2) v(dump1) lout} $rows
    return $directory
}

proc run_step {directory {vdd 1.8}} {
    run_script [file join $::root meas step.tcl] [list SIGNOFF_DIR $directory SIGNOFF_VDD $vdd]
}

proc expected {tau start final} {
    expr {1e9 * $tau * log(abs($start - $final) / (0.02 * $final))}
}

make_scratch step
set slowFirst [write_run slow_first {10e-9 5e-9 2e-9}]
set slowLast [write_run slow_last {2e-9 5e-9 10e-9}]

# STEP TIMES

test step-known {settling times, decode delay and currents of a known record} -body {
    set run [run_step $slowFirst]
    set output [dict get $run stdout]
    list [dict get $run status] \
        [near [list [expected 10e-9 4e-3 0.5e-3] 0.05] [figure $output step_time_ns_00_11]] \
        [near [list [expected 5e-9 0.5e-3 4e-3] 0.05] [figure $output step_time_ns_11_00]] \
        [near [list [expected 2e-9 4e-3 2e-3] 0.05] [figure $output step_time_ns_00_01]] \
        [near [list [expected 10e-9 4e-3 0.5e-3] 0.05] [figure $output step_time_ns]] \
        [near [list [expr {[expected 10e-9 4e-3 0.5e-3] + 0.4}] 0.05] [figure $output step_time_pins_ns]] \
        [near {0.4 0.02} [figure $output decode_delay_ns]] \
        [near {4.0 1e-3} [figure $output lout_ma_00]] \
        [near {0.5 1e-3} [figure $output lout_ma_11]] \
        [near {2.0 1e-3} [figure $output lout_ma_01]]
} -result {0 1 1 1 1 1 1 1 1 1}

test step-worst-last {the worst step is found when it comes last} -body {
    set output [dict get [run_step $slowLast] stdout]
    list [near [list [expected 10e-9 4e-3 2e-3] 0.05] [figure $output step_time_ns]] \
        [near [list [expected 2e-9 4e-3 0.5e-3] 0.05] [figure $output step_time_ns_00_11]]
} -result {1 1}

# A step threshold read at twice the supply would find no pin edge at all.
test step-supply-scale {the threshold follows the supply} -body {
    run_step $slowFirst 4.0
} -result {status 1 stdout {} stderr {step: step.txt: the GAIN pins never cross 2 V}}

# FAILURES

test step-unsettled {a current still moving at the end of its window fails} -body {
    run_step [write_run unsettled {60e-9 5e-9 2e-9}]
} -match glob -result {status 1 stdout {} stderr {step: current is still *% off its final value at * s, within the last 5e-08 s of its window}}

test step-no-enable {enables that never move fail} -body {
    set directory [write_run stuck {10e-9 5e-9 2e-9} 0]
    run_step $directory
} -match glob -result {status 1 stdout {} stderr {step: no enable crosses 0.9 V after the pin edge at * s}}

test step-missing {no step.txt fails with no figure} -body {
    run_step [copy_case missing]
} -match glob -result {status 1 stdout {} stderr {step: */missing/step.txt: file not found}}

test step-garbled {a field that is not a number fails} -body {
    set directory [copy_case garbled [file join $slowFirst step.txt]]
    set path [file join $directory step.txt]
    set channel [open $path r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    lset lines 5 [string map {e- x-} [lindex $lines 5]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    run_step $directory
} -match glob -result {status 1 stdout {} stderr {step: */step.txt line 6: *}}

test step-no-supply {an unset SIGNOFF_VDD fails} -body {
    run_script [file join $::root meas step.tcl] [list SIGNOFF_DIR $slowFirst]
} -result {status 1 stdout {} stderr {step: SIGNOFF_VDD is not set}}

finish
