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

    # PACKAGE
    set package [sweep sparams.txt]
    set s11 [knivel::measure::worst_s11_db [dict get $package frequency] [dict get $package s_1_1] 2.40e9 2.48e9]

    # POORER GROUND
    # The whole sweep counts here, and |S11| is given as a magnitude, so that its limit of 1 reads plainly.
    set ground [sweep sparams_ground.txt]
    set frequency [dict get $ground frequency]
    set peak [knivel::measure::worst_s11_db $frequency [dict get $ground s_1_1] [lindex $frequency 0] [lindex $frequency end]]

    puts [format "s11_max_db = %.6g" $s11]
    puts [format "mu_min = %.6g" [dict get $package mu]]
    puts [format "mu_min_ground = %.6g" [dict get $ground mu]]
    puts [format "s11_peak_ground = %.6g" [expr {10.0 ** ($peak / 20.0)}]]
}

if {[catch main message]} {
    puts stderr "sp: $message"
    exit 1
}
