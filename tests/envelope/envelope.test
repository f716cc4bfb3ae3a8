source [file join [file dirname [file normalize [info script]]] .. meas common.tcl]

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return "no $name in: $output"
    }
    return $value
}

# SYNTHETIC RUNS

# A 2.44 GHz tone of 20 mV sampled 80 times a period. The pins step 00 to 11 at 60 ns and
# back at 160 ns with 1 ns ramps at 1.8 V, up to 280 ns. The output's amplitude moves from the gain of
# one mode to the other's exponentially, with its own time constant for each step, from
# the pin edge. From 17 dB to -1 dB with tau it comes within 0.5 dB after
# tau*ln((10^(18/20) - 1)/(10^(0.5/20) - 1)), and back up after tau*ln((1 - 10^(-18/20))/(1 - 10^(-0.5/20))).
proc write_run {name taus {high 17.0} {low -1.0} {samples 80}} {
    set directory [copy_case $name]
    set pi [expr {acos(-1.0)}]
    set frequency 2.44e9
    set step [expr {1.0 / ($frequency * $samples)}]
    set count [expr {int(280e-9 / $step)}]
    set gains [list $high $low $high]
    set edges {60e-9 160e-9}
    set rows {}
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set pin [expr {$t < 59.5e-9 ? 0.0 : ($t < 60.5e-9 ? 1.8 * ($t - 59.5e-9) / 1e-9 :
            ($t < 159.5e-9 ? 1.8 : ($t < 160.5e-9 ? 1.8 * (160.5e-9 - $t) / 1e-9 : 0.0)))}]
        set amplitude [expr {10.0 ** ($high / 20.0)}]
        foreach edge $edges tau $taus k {1 2} {
            if {$t >= $edge} {
                set before [expr {10.0 ** ([lindex $gains [expr {$k - 1}]] / 20.0)}]
                set after [expr {10.0 ** ([lindex $gains $k] / 20.0)}]
                set amplitude [expr {$after + ($before - $after) * exp(-($t - $edge) / $tau)}]
            }
        }
        set emf [expr {0.02 * sin(2.0 * $pi * $frequency * $t)}]
        set output [expr {0.9 + 0.01 * $amplitude * sin(2.0 * $pi * $frequency * $t + 0.4)}]
        lappend rows [list $t $emf $output $pin $pin]
    }
    write_wrdata [file join $directory envelope.txt] {time v(emf) output v(gain1) v(gain0)} $rows
    return $directory
}

proc run_envelope {directory {vdd 1.8}} {
    run_script [file join $::root meas envelope.tcl] [list SIGNOFF_DIR $directory SIGNOFF_VDD $vdd]
}

proc down {tau} {
    expr {1e9 * $tau * log((10.0 ** (18.0 / 20.0) - 1.0) / (10.0 ** (0.5 / 20.0) - 1.0))}
}

proc up {tau} {
    expr {1e9 * $tau * log((1.0 - 10.0 ** (-18.0 / 20.0)) / (1.0 - 10.0 ** (-0.5 / 20.0)))}
}

make_scratch envelope
set slowDown [write_run slow_down {5e-9 1e-9}]
set slowUp [write_run slow_up {1e-9 5e-9}]

# SETTLING

# Each block ends two periods after it starts, so a time may read up to 0.82 ns late.
test envelope-known {settling and gains of a known record} -body {
    set run [run_envelope $slowDown]
    set output [dict get $run stdout]
    list [dict get $run status] \
        [near [list [expr {[down 5e-9] + 0.45}] 0.45] [figure $output envelope_settle_ns_00_11]] \
        [near [list [expr {[up 1e-9] + 0.45}] 0.45] [figure $output envelope_settle_ns_11_00]] \
        [near {-1.0 0.01} [figure $output envelope_gain_db_00_11]] \
        [near {17.0 0.01} [figure $output envelope_gain_db_11_00]]
} -result {0 1 1 1 1}

test envelope-other-order {the slow step read when it comes second} -body {
    set output [dict get [run_envelope $slowUp] stdout]
    list [near [list [expr {[down 1e-9] + 0.45}] 0.45] [figure $output envelope_settle_ns_00_11]] \
        [near [list [expr {[up 5e-9] + 0.45}] 0.45] [figure $output envelope_settle_ns_11_00]]
} -result {1 1}

# FAILURES

test envelope-unsettled {a gain still moving at the end of its window fails} -body {
    run_envelope [write_run unsettled {30e-9 1e-9}]
} -match glob -result {status 1 stdout {} stderr {envelope: gain is still * dB off its final value at * s, within the last 5e-08 s of its window}}

test envelope-fraction {a step that is no whole fraction of a period fails} -body {
    run_envelope [write_run fraction {5e-9 1e-9} 17.0 -1.0 80.5]
} -match glob -result {status 1 stdout {} stderr {envelope: envelope: step * s does not give a whole number of samples a period, 8 or more}}

test envelope-no-edge {a threshold above the pins finds no step} -body {
    run_envelope $slowDown 4.0
} -result {status 1 stdout {} stderr {envelope: envelope.txt: the GAIN pins never cross 2 V}}

test envelope-missing {no envelope.txt fails} -body {
    run_envelope [copy_case missing]
} -match glob -result {status 1 stdout {} stderr {envelope: */missing/envelope.txt: file not found}}

finish
