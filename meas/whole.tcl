source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc main {} {
    lassign [knivel::measure::run_settings] directory vdd

    # gain
    set tone [knivel::measure::read_wrdata [file join $directory tone.txt] {
        time real v(src_emf) real v(rfout) real
    }]
    set gain [knivel::measure::gain_db [dict get $tone time] [dict get $tone v(src_emf)] \
        [dict get $tone v(rfout)] 2.44e9]

    # calibration clocks
    set edges [knivel::measure::read_wrdata [file join $directory edges.txt] {
        time real v(clk) real v(rst_n) real v(done) real
    }]
    set clocks [knivel::measure::count_rises_between $edges time v(clk) v(rst_n) v(done) \
        [expr {$vdd / 2.0}]]

    puts [format "gain_db = %.6g" $gain]
    puts "cal_clocks = $clocks"
}

if {[catch main message]} {
    puts stderr "whole: $message"
    exit 1
}
