source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc sweep {name} {
    set data [knivel::measure::read_wrdata [file join $::env(SIGNOFF_DIR) $name] {
        frequency real s_1_1 complex s_2_1 complex s_1_2 complex s_2_2 complex
    }]
    dict set data mu [knivel::measure::least_mu [dict get $data s_1_1] [dict get $data s_1_2] \
        [dict get $data s_2_1] [dict get $data s_2_2]]
    return $data
}

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }

    # Every file is read before any figure is printed, so that a missing one leaves no figure.
    set lines {}
    foreach mode {00 01 10 11} {
        set suffix [expr {$mode eq "00" ? "" : "_$mode"}]

        # PACKAGE
        set package [sweep sparams_$mode.txt]
        set s11 [knivel::measure::worst_s11_db [dict get $package frequency] [dict get $package s_1_1] 2.40e9 2.48e9]

        # POORER GROUND
        # The whole sweep counts here, and |S11| is given as a magnitude, so that its limit of 1 reads plainly.
        set ground [sweep sparams_ground_$mode.txt]
        set frequency [dict get $ground frequency]
        set peak [knivel::measure::worst_s11_db $frequency [dict get $ground s_1_1] [lindex $frequency 0] [lindex $frequency end]]

        lappend lines [format "s11_max_db%s = %.6g" $suffix $s11]
        lappend lines [format "mu_min%s = %.6g" $suffix [dict get $package mu]]
        lappend lines [format "mu_min_ground%s = %.6g" $suffix [dict get $ground mu]]
        lappend lines [format "s11_peak_ground%s = %.6g" $suffix [expr {10.0 ** ($peak / 20.0)}]]
    }
    puts [join $lines \n]
}

if {[catch main message]} {
    puts stderr "sp: $message"
    exit 1
}
