source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set data [knivel::measure::read_wrdata [file join $::env(SIGNOFF_DIR) sparams.txt] {
        frequency real s_1_1 complex s_2_1 complex s_1_2 complex s_2_2 complex
    }]
    dict with data {}

    set s11 [knivel::measure::worst_s11_db $frequency $s_1_1 2.40e9 2.48e9]
    set mu [knivel::measure::least_mu $s_1_1 $s_1_2 $s_2_1 $s_2_2]

    puts [format "s11_max_db = %.6g" $s11]
    puts [format "mu_min = %.6g" $mu]
}

if {[catch main message]} {
    puts stderr "sp: $message"
    exit 1
}
