source [file join [file dirname [file normalize [info script]]] .. meas common.tcl]

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return "no $name in: $output"
    }
    return $value
}

# SYNTHETIC RUNS

# The output is a cubic y = a1*x - a3*x^3 of half the EMF, x = E/2*sin(wt + 0.7), plus a level
# and a second harmonic. Its tone is a1*x - 0.75*a3*x^3, so with a1 = 6 the gain is
# 20*log10(6*(1 - k*10^(P/10))) at an available power of P dBm, where k = 0.75*a3/a1*0.1.
# k = 5.4504 puts the true 1 dB point at -17.0 dBm, and a3 = 436.03.
set cubic 436.03

# Each record has the bench's window, 25 ns from 50 ns sampled at 10 ps, and may start
# earlier with a disturbed stretch of `early` samples of twice the EMF.
proc write_record {path power cubic {step 10e-12} {count 2501} {early 0}} {
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * 2.44e9}]
    set emf [expr {sqrt(400.0 * 10.0 ** ($power / 10.0 - 3.0))}]
    set rows {}
    for {set i -$early} {$i < $count} {incr i} {
        set t [expr {50e-9 + $i * $step}]
        set source [expr {($i < 0 ? 2.0 : 1.0) * $emf * sin($omega * $t)}]
        set x [expr {$emf / 2.0 * sin($omega * $t + 0.7)}]
        set output [expr {1.1 + 6.0 * $x - $cubic * $x ** 3 + 0.02 * sin(2.0 * $omega * $t)}]
        lappend rows [list $t $source $output]
    }
    write_wrdata $path {time v(emf) v(rfout)} $rows
}

set powers {-40 -30 -24 -22 -20 -18 -16 -14 -12 -10}

proc write_run {name powers cubic} {
    set directory [copy_case $name]
    set index 0
    foreach power $powers {
        write_record [file join $directory tone[incr index].txt] $power $cubic
    }
    return $directory
}

proc run_p1db {directory} {
    run_entry p1db.tcl [list SIGNOFF_DIR $directory]
}

set exact [write_run exact $powers $cubic]

# KNOWN ANSWERS

# The gain at -40 dBm is 15.5583 dB, and the 1 dB point is crossed between -18 dBm
# (14.7783 dB) and -16 dBm (14.2842 dB), at -17.1095 dBm by linear interpolation.
test p1db-cubic {a cubic response at ten powers} -body {
    set run [run_p1db $exact]
    set output [dict get $run stdout]
    list [dict get $run status] [llength [split $output \n]] \
        [near {-17.1095 0.005} [figure $output p1db_dbm]] \
        [near {15.5583 0.001} [figure $output gain_db]] \
        [near {-40.0 0.001} [figure $output pin_dbm_1]] \
        [near {15.5583 0.001} [figure $output gain_db_1]] \
        [near {-18.0 0.001} [figure $output pin_dbm_6]] \
        [near {14.7783 0.001} [figure $output gain_db_6]] \
        [near {-10.0 0.001} [figure $output pin_dbm_10]] \
        [near {8.7226 0.001} [figure $output gain_db_10]]
} -result {0 22 1 1 1 1 1 1 1 1}

test p1db-descending {records numbered from the highest power give the same figures} -body {
    set output [dict get [run_p1db [write_run descending [lreverse $powers] $cubic]] stdout]
    list [near {-17.1095 0.005} [figure $output p1db_dbm]] [near {15.5583 0.001} [figure $output gain_db]] \
        [near {-40.0 0.001} [figure $output pin_dbm_1]] [near {-10.0 0.001} [figure $output pin_dbm_10]]
} -result {1 1 1 1}

# Only the last 25 ns count, so 500 samples of twice the EMF before them change nothing.
test p1db-last-window {the window is the last 25 ns of the record} -body {
    set directory [write_run last_window [lrange $powers 1 end] $cubic]
    write_record [file join $directory tone10.txt] -40 $cubic 10e-12 2501 500
    figure [dict get [run_p1db $directory] stdout] p1db_dbm
} -match near -result {-17.1095 0.005}

# Swapped, the output reads as a source 9.54 dB stronger, and the gain as -3.52 dB that
# rises with power.
test p1db-swapped {source and output columns swapped fail} -body {
    set directory [write_run swapped [lrange $powers 0 2] $cubic]
    foreach index {1 2 3} {
        set path [file join $directory tone$index.txt]
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set channel [open $path w]
        puts -nonewline $channel [string map {v(emf) v(rfout) v(rfout) v(emf)} $text]
        close $channel
    }
    run_p1db $directory
} -result {status 1 stdout {} stderr {p1db: no power up to -14.648 dBm reaches 1.0 dB of compression (gain -3.517 dB at -30.462 dBm, least -3.517 dB)}}

test p1db-linear {a response that never compresses fails} -body {
    run_p1db [write_run linear $powers 0.0]
} -result {status 1 stdout {} stderr {p1db: no power up to -10.000 dBm reaches 1.0 dB of compression (gain 15.563 dB at -40.000 dBm, least 15.563 dB)}}

# The records come out of order, and the gain falls 4 dB from -40 to -30 dBm, so the
# 1 dB point lies a quarter of the way.
test p1db-interpolation {the compression point lies between the powers that bracket it} -body {
    source [file join $root meas p1db.tcl]
    dict get [knivel::p1db::compression_point {
        {power -20.0 gain 12.0} {power -40.0 gain 20.0} {power -30.0 gain 16.0}}] p1db
} -match near -result {-37.5 1e-9}

test p1db-first-crossing {the first power past 1 dB of compression sets the point} -body {
    source [file join $root meas p1db.tcl]
    dict get [knivel::p1db::compression_point {
        {power -40.0 gain 20.0} {power -30.0 gain 18.0} {power -20.0 gain 20.5} {power -10.0 gain 15.0}}] p1db
} -match near -result {-35.0 1e-9}

# POWERS AND RECORDS

test p1db-two-powers {two powers are too few} -body {
    run_p1db [write_run two_powers {-40 -10} $cubic]
} -result {status 1 stdout {} stderr {p1db: 2 powers, at least 3 needed}}

test p1db-same-power {two records of one power fail} -body {
    run_p1db [write_run same_power {-40 -20 -20 -10} $cubic]
} -result {status 1 stdout {} stderr {p1db: powers -20.000 and -20.000 dBm do not increase by 0.1 dB}}

test p1db-no-records {a folder without records fails} -body {
    run_p1db [copy_case empty]
} -match glob -result {status 1 stdout {} stderr {p1db: */empty: no single-tone records (tone1.txt and on)}}

test p1db-gap {a missing record among the powers fails} -body {
    set directory [write_run gap {-40 -30 -20 -10} $cubic]
    file delete [file join $directory tone3.txt]
    run_p1db $directory
} -match glob -result {status 1 stdout {} stderr {p1db: */gap/tone3.txt: file not found}}

test p1db-bad-name {a record name without its number fails} -body {
    set directory [write_run bad_name {-40 -30 -20} $cubic]
    file copy [file join $directory tone3.txt] [file join $directory tone_high.txt]
    run_p1db $directory
} -result {status 1 stdout {} stderr {p1db: tone_high.txt: not a record name of the form toneN.txt}}

test p1db-garbled {a garbled number fails} -body {
    set directory [write_run garbled {-40 -30 -20} $cubic]
    set path [file join $directory tone2.txt]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 10 [regsub {e-08} [lindex $lines 10] {e-0B}]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    run_p1db $directory
} -match glob -result {status 1 stdout {} stderr {p1db: */garbled/tone2.txt line 11: not a number: 5.00900000e-0B}}

test p1db-no-output {a record without RFOUT fails} -body {
    set directory [copy_case no_output]
    foreach index {1 2 3} {
        write_wrdata [file join $directory tone$index.txt] {time v(emf)} {{0.0 0.0} {1e-11 0.1}}
    }
    run_p1db $directory
} -match glob -result {status 1 stdout {} stderr {p1db: */tone1.txt: header has no vector v(rfout) (header: time v(emf))}}

test p1db-no-directory {an unset SIGNOFF_DIR fails} -body {
    run_entry p1db.tcl {}
} -result {status 1 stdout {} stderr {p1db: SIGNOFF_DIR is not set}}

# WINDOW

test p1db-short {a record shorter than 25 ns fails} -body {
    set directory [write_run short {-40 -30} $cubic]
    write_record [file join $directory tone3.txt] -20 $cubic 10e-12 2400
    run_p1db $directory
} -result {status 1 stdout {} stderr {p1db: record of 2.399e-08 s is shorter than the window of 2.5e-08 s}}

test p1db-whole-steps {a step that does not divide 25 ns fails} -body {
    set directory [write_run whole_steps {-40 -30} $cubic]
    write_record [file join $directory tone3.txt] -20 $cubic 30e-12 1000
    run_p1db $directory
} -result {status 1 stdout {} stderr {p1db: the window of 2.5e-08 s is not a whole number of steps of 3e-11 s}}

test p1db-coarse {fewer than 8 samples a period fails} -body {
    set directory [write_run coarse {-40 -30} $cubic]
    write_record [file join $directory tone3.txt] -20 $cubic 62.5e-12 401
    run_p1db $directory
} -result {status 1 stdout {} stderr {p1db: step 6.25e-11 s gives fewer than 8 samples a period at 2.44e+09 Hz}}

finish
