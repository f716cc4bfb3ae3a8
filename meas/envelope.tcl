source [file join [file dirname [file normalize [info script]]] step.tcl]

namespace eval knivel::envelope {
    variable frequency 2.44e9
    variable periods 2
    variable band 0.5
    variable tail 50e-9
}

proc knivel::envelope::fail {message} {
    return -code error -level 2 -errorcode {KNIVEL ENVELOPE} $message
}

# ENVELOPE

# Returns the gain from the source to RFOUT in dB over blocks of two whole periods of the
# tone, one block a period, each at the time of its last sample.
proc knivel::envelope::gains {data} {
    variable frequency
    variable periods

    set time [dict get $data time]
    if {[catch {knivel::measure::even_step $time} step]} {
        fail "envelope: $step"
    }
    set perPeriod [expr {1.0 / ($frequency * $step)}]
    set samples [expr {round($perPeriod)}]
    if {abs($perPeriod - $samples) > 1e-3 * $perPeriod || $samples < 8} {
        fail "envelope: step [format %.6g $step] s does not give a whole number of samples a period, 8 or more"
    }

    set emf [dict get $data v(emf)]
    set output [dict get $data output]
    set length [expr {$periods * $samples}]
    set times {}
    set result {}
    for {set first 0} {$first + $length <= [llength $time]} {incr first $samples} {
        set source [knivel::measure::bin_amplitude $emf $first $length $step $frequency]
        set out [knivel::measure::bin_amplitude $output $first $length $step $frequency]
        if {!($source > 0) || !($out > 0)} {
            fail "envelope: no tone in the block ending at [format %.6g [lindex $time [expr {$first + $length - 1}]]] s"
        }
        lappend times [lindex $time [expr {$first + $length - 1}]]
        lappend result [expr {20.0 * log10(2.0 * $out / $source)}]
    }
    list $times $result
}

# Returns, for each edge at the GAIN pins, its modes, the gain at the end of its window (the
# mean of the last 50 ns) and the time from the pin edge after which the gain stays within
# 0.5 dB of that value.
proc knivel::envelope::steps {path vdd} {
    variable band
    variable tail

    set data [knivel::measure::read_wrdata $path {
        time real v(emf) real output real v(gain1) real v(gain0) real
    }]
    set threshold [expr {$vdd / 2.0}]
    set edges [knivel::step::pin_edges $data $threshold]
    if {[llength $edges] == 0} {
        fail "[file tail $path]: the GAIN pins never cross [format %.3g $threshold] V"
    }
    lassign [gains $data] times values

    set result {}
    set bounds [concat $edges [list [lindex [dict get $data time] end]]]
    for {set k 0} {$k < [llength $edges]} {incr k} {
        set pin [lindex $bounds $k]
        set stop [lindex $bounds [expr {$k + 1}]]
        if {$stop - $pin <= 2 * $tail} {
            fail "window from [format %.6g $pin] s is shorter than [format %.6g [expr {2 * $tail}]] s"
        }

        set sum 0.0
        set count 0
        foreach t $times value $values {
            if {$t > $stop - $tail && $t <= $stop} {
                set sum [expr {$sum + $value}]
                incr count
            }
        }
        set final [expr {$sum / $count}]

        set settled $pin
        foreach t $times value $values {
            if {$t > $pin && $t <= $stop && abs($value - $final) > $band} {
                if {$t > $stop - $tail} {
                    fail "gain is still [format %.3g [expr {$value - $final}]] dB off its final value at [format %.6g $t] s, within the last [format %.6g $tail] s of its window"
                }
                set settled $t
            }
        }
        lappend result [dict create \
            from [knivel::step::mode_at $data [expr {$pin - $knivel::step::together}] $threshold] \
            to [knivel::step::mode_at $data [expr {$stop - $tail}] $threshold] \
            gain $final settle [expr {$settled - $pin}]]
    }
    return $result
}

proc knivel::envelope::main {} {
    lassign [knivel::measure::run_settings] directory vdd
    foreach step [steps [file join $directory envelope.txt] $vdd] {
        dict with step {
            puts [format "envelope_settle_ns_%s_%s = %.6g" $from $to [expr {1e9 * $settle}]]
            puts [format "envelope_gain_db_%s_%s = %.6g" $from $to $gain]
        }
    }
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch knivel::envelope::main message]} {
        puts stderr "envelope: $message"
        exit 1
    }
}
