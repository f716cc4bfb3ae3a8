source [file join [file dirname [file normalize [info script]]] common.tcl]

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return "no $name in: $output"
    }
    return $value
}

# SP

# ngspice's own control language gives -16.560581 dB at 2.48 GHz and mu of 1.8778522
# at 2.36 GHz for this case in mode 00, and with the shunt resistor doubled mu of 1.4761350
# at 2.36 GHz and |S11| of 0.17135864 at 2.52 GHz, the top of the sweep, above the band.
# In mode 11 it gives -15.688493 dB, mu of 1.5708574, and 1.3445540 and 0.18097236 with
# the resistor doubled (see the log of tests/cases/meas/two_port.sp).
test sp-case {figures of the two-port case} -body {
    set run [run_entry sp.tcl [list SIGNOFF_DIR [case sp]]]
    set output [dict get $run stdout]
    list [dict get $run status] [llength [split $output \n]] \
        [near {-16.560581 1e-4} [figure $output s11_max_db]] \
        [near {1.8778522 1e-4} [figure $output mu_min]] \
        [near {1.4761350 1e-4} [figure $output mu_min_ground]] \
        [near {0.17135864 1e-4} [figure $output s11_peak_ground]] \
        [near {-15.688493 1e-4} [figure $output s11_max_db_11]] \
        [near {1.5708574 1e-4} [figure $output mu_min_11]] \
        [near {1.3445540 1e-4} [figure $output mu_min_ground_11]] \
        [near {0.18097236 1e-4} [figure $output s11_peak_ground_11]]
} -result {0 16 1 1 1 1 1 1 1 1}

# Each mode's figures come from its own files, so mode 01's lie between those of 00 and 10.
test sp-modes-apart {every mode reads its own files} -body {
    set output [dict get [run_entry sp.tcl [list SIGNOFF_DIR [case sp]]] stdout]
    set values {}
    foreach mode {_01 _10 _11} {
        lappend values [figure $output mu_min$mode]
    }
    expr {[figure $output mu_min] > [lindex $values 0] && [lindex $values 0] > [lindex $values 1]
        && [lindex $values 1] > [lindex $values 2]}
} -result 1

test sp-missing {no sparams_00.txt fails with no figure} -body {
    run_entry sp.tcl [list SIGNOFF_DIR [copy_case sp_missing]]
} -match glob -result {status 1 stdout {} stderr {sp: */sp_missing/sparams_00.txt: file not found}}

# The sp case without the last mode's poorer-ground file
test sp-no-ground {no sparams_ground_11.txt fails with no figure} -body {
    set directory [copy_case sp_no_ground {*}[glob [case sp sparams_*.txt]]]
    file delete [file join $directory sparams_ground_11.txt]
    run_entry sp.tcl [list SIGNOFF_DIR $directory]
} -match glob -result {status 1 stdout {} stderr {sp: */sp_no_ground/sparams_ground_11.txt: file not found}}

# The sp case with one field of S21 turned to nan
test sp-nan {a nan field fails with no figure} -body {
    run_entry sp.tcl [list SIGNOFF_DIR [case sp_nan]]
} -match glob -result {status 1 stdout {} stderr {sp: */sp_nan/sparams_00.txt line 9: not a number: nan}}

# Written by two_port.sp with s_2_2 left off its wrdata line
test sp-three-vectors {a file without S22 fails with no figure} -body {
    run_entry sp.tcl [list SIGNOFF_DIR [case sp_three_vectors]]
} -match glob -result {status 1 stdout {} stderr {sp: */sparams_00.txt: header has no vector s_2_2 (header: frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2)}}

test sp-no-directory {an unset SIGNOFF_DIR fails} -body {
    run_entry sp.tcl {}
} -result {status 1 stdout {} stderr {sp: SIGNOFF_DIR is not set}}

# WHOLE

# The case's one-pole gain is 10.6673 dB, and 12 clock edges lie between the release and
# done (see tests/cases/meas/whole_tone.sp and whole_edges.sp).
test whole-case {figures of the one-pole and edge case} -body {
    set run [run_entry whole.tcl [list SIGNOFF_DIR [case whole] SIGNOFF_VDD 1.8]]
    set output [dict get $run stdout]
    list [dict get $run status] [llength [split $output \n]] \
        [near {10.6673 0.05} [figure $output gain_db]] [figure $output cal_clocks]
} -result {0 2 1 12}

test whole-no-supply {an unset SIGNOFF_VDD fails} -body {
    run_entry whole.tcl [list SIGNOFF_DIR [case whole]]
} -result {status 1 stdout {} stderr {whole: SIGNOFF_VDD is not set}}

test whole-bad-supply {a supply that is not a number fails} -body {
    run_entry whole.tcl [list SIGNOFF_DIR [case whole] SIGNOFF_VDD 1.8V]
} -result {status 1 stdout {} stderr {whole: SIGNOFF_VDD is not a positive number: 1.8V}}

test whole-high-supply {a threshold above the swing finds no release} -body {
    run_entry whole.tcl [list SIGNOFF_DIR [case whole] SIGNOFF_VDD 4.0]
} -result {status 1 stdout {} stderr {whole: edges: v(rst_n) never rises through 2.0}}

test whole-missing-edges {no edges.txt fails with no figure, gain included} -body {
    set directory [copy_case whole_missing_edges [case whole tone.txt]]
    run_entry whole.tcl [list SIGNOFF_DIR $directory SIGNOFF_VDD 1.8]
} -match glob -result {status 1 stdout {} stderr {whole: */whole_missing_edges/edges.txt: file not found}}

test whole-empty-edges {an empty edges.txt fails} -body {
    set directory [copy_case whole_empty_edges [case whole tone.txt] [case read empty.txt]]
    file rename [file join $directory empty.txt] [file join $directory edges.txt]
    run_entry whole.tcl [list SIGNOFF_DIR $directory SIGNOFF_VDD 1.8]
} -match glob -result {status 1 stdout {} stderr {whole: */edges.txt: file is empty}}

# A run cut short leaves its last row unfinished.
test whole-cut-tone {a tone.txt cut mid-row fails} -body {
    set directory [copy_case whole_cut_tone [case whole tone.txt] [case whole edges.txt]]
    set path [file join $directory tone.txt]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 end-20]
    close $channel
    run_entry whole.tcl [list SIGNOFF_DIR $directory SIGNOFF_VDD 1.8]
} -match glob -result {status 1 stdout {} stderr {whole: */tone.txt line 400: 2 fields, expected 3}}

# NGSPICE

# Runs the case decks in the installed ngspice and holds its output to the kept cases,
# which shows that the format read here is what ngspice writes now.
test ngspice-format {fresh ngspice output gives the same figures} -body {
    set here [pwd]
    set directory [copy_case fresh]
    cd $directory
    foreach deck {two_port.sp whole_tone.sp whole_edges.sp} {
        exec ngspice -b [case $deck] > [file join $directory $deck.log] 2>@1
    }
    set sp [dict get [run_entry sp.tcl [list SIGNOFF_DIR $directory]] stdout]
    set whole [dict get [run_entry whole.tcl [list SIGNOFF_DIR $directory SIGNOFF_VDD 1.8]] stdout]
    set kept [dict get [run_entry sp.tcl [list SIGNOFF_DIR [case sp]]] stdout]
    append kept \n [dict get [run_entry whole.tcl [list SIGNOFF_DIR [case whole] SIGNOFF_VDD 1.8]] stdout]
    expr {"$sp\n$whole" eq $kept ? "same" : "fresh:\n$sp\n$whole\nkept:\n$kept"}
} -cleanup {
    cd $here
} -result same

finish
