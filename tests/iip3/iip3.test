source [file join [file dirname [file normalize [info script]]] .. meas common.tcl]

set cases [file join $root tests cases iip3]

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return "no $name in: $output"
    }
    return $value
}

# SYNTHETIC RUNS

# Each record has the bench's columns and window, 200 ns from 50 ns, sampled at 50 ps. It
# holds the EMF of two tones, equal unless sourceRatio says otherwise, and an output with
# a 1 V level, the two tones, the two third-order products and a second harmonic, all at
# unrelated phases. A record is a dict of power in dBm, gain (output tone over half the
# EMF tone) and the IM3 amplitude of each side over the output tone at 2.440 GHz. It may
# hold the output tone at 2.445 GHz over the one at 2.440 GHz (high).
proc write_record {path record {step 50e-12} {count 4001} {sourceRatio 1.0}} {
    set pi [expr {acos(-1.0)}]
    set low 2.440e9
    set high 2.445e9
    set emf [expr {sqrt(400.0 * 10.0 ** ([dict get $record power] / 10.0 - 3.0))}]
    set tone [expr {[dict get $record gain] * $emf / 2.0}]
    set highTone $tone
    if {[dict exists $record high]} {
        set highTone [expr {$tone * [dict get $record high]}]
    }
    set components [list \
        $low $tone 0.3 \
        $high $highTone 1.1 \
        [expr {2.0 * $low - $high}] [expr {$tone * [dict get $record lower]}] 2.0 \
        [expr {2.0 * $high - $low}] [expr {$tone * [dict get $record upper]}] -0.7 \
        [expr {2.0 * $low}] [expr {0.1 * $tone}] 0.5]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {50e-9 + $i * $step}]
        set source [expr {$emf * (sin(2.0 * $pi * $low * $t) + $sourceRatio * sin(2.0 * $pi * $high * $t))}]
        set output 1.0
        foreach {frequency amplitude phase} $components {
            set output [expr {$output + $amplitude * sin(2.0 * $pi * $frequency * $t + $phase)}]
        }
        lappend rows [list $t $source $output]
    }
    write_wrdata $path {time v(emf) v(rfout)} $rows
}

# IM3 of an intercept at -2 dBm, times a factor: the products lie 2*(-2 - P) dB below the
# fundamental.
proc im3 {power {factor 1.0}} {
    expr {$factor * 10.0 ** (-(-2.0 - $power) / 10.0)}
}

proc cubic_record {power {lowerFactor 1.0} {upperFactor 1.0} {gain 6.0}} {
    dict create power $power gain $gain lower [im3 $power $lowerFactor] upper [im3 $power $upperFactor]
}

proc write_run {name records} {
    set directory [copy_case $name]
    set index 0
    foreach record $records {
        write_record [file join $directory tones[incr index].txt] $record
    }
    return $directory
}

proc run_iip3 {directory} {
    run_entry iip3.tcl [list SIGNOFF_DIR $directory]
}

set exact [write_run exact [list [cubic_record -40] [cubic_record -35] [cubic_record -30]]]

# KNOWN ANSWERS

# The intercept is -2 dBm on both sides, the gain 20*log10(6) = 15.5630 dB, and the
# products at -40 dBm lie 76 dB below the fundamental.
test iip3-exact {a cubic response at three powers} -body {
    set run [run_iip3 $exact]
    set output [dict get $run stdout]
    list [dict get $run status] [llength [split $output \n]] \
        [near {-2.0 1e-3} [figure $output iip3_dbm]] \
        [near {-2.0 1e-3} [figure $output iip3_lower_dbm]] \
        [near {-2.0 1e-3} [figure $output iip3_upper_dbm]] \
        [near {1.0 1e-4} [figure $output fundamental_slope]] \
        [near {3.0 1e-4} [figure $output im3_slope]] \
        [near {15.5630 1e-3} [figure $output gain_db]] \
        [near {-40.0 1e-3} [figure $output pin_dbm_1]] \
        [near {-76.0 1e-2} [figure $output im3_dbc_1]] \
        [near {-2.0 1e-3} [figure $output iip3_dbm_1]] \
        [near {-30.0 1e-3} [figure $output pin_dbm_3]] \
        [near {-56.0 1e-2} [figure $output im3_dbc_3]]
} -result {0 15 1 1 1 1 1 1 1 1 1 1 1}

# The records are numbered out of order of power, and the highest power has a lower gain
# of 5, which moves neither the slopes past their bounds nor the gain at the lowest power.
test iip3-order {powers are sorted, and the gain is read at the lowest} -body {
    set directory [write_run order [list [cubic_record -30 1.0 1.0 5.0] [cubic_record -40] [cubic_record -35]]]
    set output [dict get [run_iip3 $directory] stdout]
    list [near {15.5630 1e-3} [figure $output gain_db]] [near {-40.0 1e-3} [figure $output pin_dbm_1]] \
        [near {-30.0 1e-3} [figure $output pin_dbm_3]] [near {-2.0 1e-3} [figure $output iip3_dbm_1]]
} -result {1 1 1 1}

# Twice the IM3 amplitude lowers the intercept by 10*log10(2) = 3.0103 dB.
test iip3-doubled {doubled products lower the intercept by 3 dB} -body {
    set directory [write_run doubled [list [cubic_record -40 2.0 2.0] [cubic_record -35 2.0 2.0] [cubic_record -30 2.0 2.0]]]
    figure [dict get [run_iip3 $directory] stdout] iip3_dbm
} -match near -result {-5.0103 1e-3}

test iip3-lower-worse {doubled products at 2f1-f2 alone set the figure} -body {
    set directory [write_run lower_worse [list [cubic_record -40 2.0] [cubic_record -35 2.0] [cubic_record -30 2.0]]]
    set output [dict get [run_iip3 $directory] stdout]
    list [near {-5.0103 1e-3} [figure $output iip3_dbm]] [near {-5.0103 1e-3} [figure $output iip3_lower_dbm]] \
        [near {-2.0 1e-3} [figure $output iip3_upper_dbm]]
} -result {1 1 1}

test iip3-upper-worse {doubled products at 2f2-f1 alone set the figure} -body {
    set directory [write_run upper_worse [list [cubic_record -40 1.0 2.0] [cubic_record -35 1.0 2.0] [cubic_record -30 1.0 2.0]]]
    set output [dict get [run_iip3 $directory] stdout]
    list [near {-5.0103 1e-3} [figure $output iip3_dbm]] [near {-2.0 1e-3} [figure $output iip3_lower_dbm]] \
        [near {-5.0103 1e-3} [figure $output iip3_upper_dbm]]
} -result {1 1 1}

# The output tone at 2.445 GHz is half the one at 2.440 GHz, so the upper products stand
# 6.02 dB nearer their own fundamental, and the upper intercept lies 3.0103 dB lower.
test iip3-pairs {each side's products are held to the tone beside them} -body {
    set records {}
    foreach power {-40 -35 -30} {
        lappend records [dict replace [cubic_record $power] high 0.5]
    }
    set output [dict get [run_iip3 [write_run pairs $records]] stdout]
    list [near {-2.0 1e-3} [figure $output iip3_lower_dbm]] [near {-5.0103 1e-3} [figure $output iip3_upper_dbm]]
} -result {1 1}

# SLOPES

# Products doubled at -30 dBm alone give an IM3 slope of 3 + 6.02/10 = 3.602.
test iip3-doubled-top {products doubled at the top power alone fail the IM3 slope} -body {
    run_iip3 [write_run doubled_top [list [cubic_record -40] [cubic_record -35] [cubic_record -30 2.0 2.0]]]
} -result {status 1 stdout {} stderr {iip3: lower IM3 slope 3.602 lies outside 2.5 to 3.5}}

test iip3-upper-slope {an upper side of slope 3.6 fails too} -body {
    run_iip3 [write_run upper_slope [list [cubic_record -40] [cubic_record -35] [cubic_record -30 1.0 2.0]]]
} -result {status 1 stdout {} stderr {iip3: upper IM3 slope 3.602 lies outside 2.5 to 3.5}}

# IM3 that rises 2 dB for each dB of power gives a slope of 2.
test iip3-slope-two {an IM3 slope of 2 fails} -body {
    set records {}
    foreach power {-40 -35 -30} {
        lappend records [cubic_record $power [expr {10.0 ** (-($power + 35.0) / 20.0)}] 1.0]
    }
    run_iip3 [write_run slope_two $records]
} -result {status 1 stdout {} stderr {iip3: lower IM3 slope 2.000 lies outside 2.5 to 3.5}}

# A gain halved at each step of 5 dB gives a fundamental slope of 1 - 6.02/5 = -0.204.
test iip3-compressed {a compressed fundamental fails} -body {
    run_iip3 [write_run compressed [list [cubic_record -40 1.0 1.0 8.0] [cubic_record -35 1.0 1.0 4.0] [cubic_record -30 1.0 1.0 2.0]]]
} -result {status 1 stdout {} stderr {iip3: lower fundamental slope -0.204 lies outside 0.8 to 1.2}}

# POWERS AND RECORDS

test iip3-two-powers {two powers are too few} -body {
    run_iip3 [write_run two_powers [list [cubic_record -40] [cubic_record -35]]]
} -result {status 1 stdout {} stderr {iip3: 2 powers, at least 3 needed}}

test iip3-same-power {three records of one power fail} -body {
    run_iip3 [write_run same_power [list [cubic_record -35] [cubic_record -35] [cubic_record -35]]]
} -result {status 1 stdout {} stderr {iip3: powers -35.000 and -35.000 dBm lie less than 0.5 dB apart}}

test iip3-no-records {a folder without records fails} -body {
    run_iip3 [copy_case empty]
} -match glob -result {status 1 stdout {} stderr {iip3: */empty: no two-tone records (tones1.txt and on)}}

test iip3-gap {a missing record among the powers fails} -body {
    set directory [write_run gap [list [cubic_record -40] [cubic_record -35] [cubic_record -30] [cubic_record -25]]]
    file delete [file join $directory tones3.txt]
    run_iip3 $directory
} -match glob -result {status 1 stdout {} stderr {iip3: */gap/tones3.txt: file not found}}

test iip3-bad-name {a record name without its number fails} -body {
    set directory [copy_case bad_name [file join $exact tones1.txt] [file join $exact tones2.txt] [file join $exact tones3.txt]]
    file copy [file join $directory tones3.txt] [file join $directory tones_high.txt]
    run_iip3 $directory
} -result {status 1 stdout {} stderr {iip3: tones_high.txt: not a record name of the form tonesN.txt}}

test iip3-garbled {a garbled number fails} -body {
    set directory [copy_case garbled [file join $exact tones1.txt] [file join $exact tones2.txt] [file join $exact tones3.txt]]
    set path [file join $directory tones2.txt]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 10 [regsub {e-08} [lindex $lines 10] {e-0B}]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    run_iip3 $directory
} -match glob -result {status 1 stdout {} stderr {iip3: */garbled/tones2.txt line 11: not a number: 5.04500000e-0B}}

test iip3-no-output {a record without RFOUT fails} -body {
    set directory [copy_case no_output]
    foreach index {1 2 3} {
        write_wrdata [file join $directory tones$index.txt] {time v(emf)} {{0.0 0.0} {1e-11 0.1}}
    }
    run_iip3 $directory
} -match glob -result {status 1 stdout {} stderr {iip3: */tones1.txt: header has no vector v(rfout) (header: time v(emf))}}

test iip3-unequal-tones {tones of unequal power fail} -body {
    set directory [write_run unequal_tones [list [cubic_record -40] [cubic_record -35]]]
    write_record [file join $directory tones3.txt] [cubic_record -30] 50e-12 4001 0.9
    run_iip3 $directory
} -result {status 1 stdout {} stderr {iip3: tones3.txt: tones of -30.000 and -30.915 dBm, not equal}}

test iip3-no-directory {an unset SIGNOFF_DIR fails} -body {
    run_entry iip3.tcl {}
} -result {status 1 stdout {} stderr {iip3: SIGNOFF_DIR is not set}}

# WINDOW

test iip3-short {a record shorter than 200 ns fails} -body {
    set directory [write_run short [list [cubic_record -40] [cubic_record -35]]]
    write_record [file join $directory tones3.txt] [cubic_record -30] 50e-12 3900
    run_iip3 $directory
} -result {status 1 stdout {} stderr {iip3: record of 1.9495e-07 s is shorter than the spacing period of 2e-07 s}}

test iip3-whole-steps {a step that does not divide 200 ns fails} -body {
    set directory [write_run whole_steps [list [cubic_record -40] [cubic_record -35]]]
    write_record [file join $directory tones3.txt] [cubic_record -30] 30e-12 7000
    run_iip3 $directory
} -result {status 1 stdout {} stderr {iip3: the spacing period of 2e-07 s is not a whole number of steps of 3e-11 s}}

test iip3-coarse {fewer than 4 samples a period fails} -body {
    set directory [write_run coarse [list [cubic_record -40] [cubic_record -35]]]
    write_record [file join $directory tones3.txt] [cubic_record -30] 125e-12 1601
    run_iip3 $directory
} -match glob -result {status 1 stdout {} stderr {iip3: step 1.25e-10 s gives fewer than 4 samples a period at 2.45e+09 Hz}}

test iip3-uneven {unevenly spaced samples fail} -body {
    set directory [copy_case uneven [file join $exact tones1.txt] [file join $exact tones2.txt] [file join $exact tones3.txt]]
    set path [file join $directory tones1.txt]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set fields [lindex $lines 2001]
    lset fields 0 [format %15.8e [expr {[lindex $fields 0] + 10e-12}]]
    lset lines 2001 " [join $fields { }]"
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    run_iip3 $directory
} -match glob -result {status 1 stdout {} stderr {iip3: time is not evenly spaced at sample 2000 *}}

# PROCEDURES

test iip3-source {sourcing the script gives its procedures and runs nothing} -body {
    source [file join $root meas iip3.tcl]
    knivel::iip3::slope {-40.0 -35.0 -30.0} {-150.0 -135.0 -120.0}
} -result 3.0

# NGSPICE

# The case deck drives a cubic of 0 dBm intercept in the installed ngspice. Its own
# compression, 37.5 A^3 against 5 A, moves the figures to an intercept of -0.0195 dBm, a
# fundamental slope of 0.9925 and a gain of 19.9918 dB at -35 dBm (see cubic.sp).
test iip3-ngspice {the cubic case through ngspice} -body {
    set here [pwd]
    set directory [copy_case fresh]
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
    cd $directory
    exec ngspice -b [file join $cases cubic.sp] > [file join $directory cubic.log] 2>@1
    set run [run_iip3 $directory]
    set output [dict get $run stdout]
    list [dict get $run status] \
        [near {-0.0195 0.01} [figure $output iip3_dbm]] \
        [near {0.9925 0.002} [figure $output fundamental_slope]] \
        [near {3.0 0.002} [figure $output im3_slope]] \
        [near {19.9918 0.01} [figure $output gain_db]] \
        [near {-35.0 0.01} [figure $output pin_dbm_1]]
} -cleanup {
    cd $here
} -result {0 1 1 1 1 1}

finish
