source [file join [file dirname [file normalize [info script]]] .. common.tcl]

source [file join $root meas model_fit.tcl]
make_scratch model

# Each expected value within a fraction of itself, as a list of name, value and fraction.
proc within {expected actual} {
    foreach {name value fraction} $expected {
        if {![dict exists $actual $name]} {
            return 0
        }
        set found [dict get $actual $name]
        if {![string is double -strict $found] || abs($found - $value) > $fraction * abs($value)} {
            return 0
        }
    }
    return 1
}
customMatch within within

proc folder {name} {
    set directory [file join $::scratch $name]
    file delete -force $directory
    file mkdir $directory
    return $directory
}

# WRDATA RECORDS

# Writes columns as wrdata does with wr_singlescale and wr_vecnames. Each column is a
# name and a list of values, and a complex value {real imaginary} takes two columns
# under the same name.
proc write_columns {path columns} {
    set header {}
    set width 0
    foreach {name values} $columns {
        set count [llength $values]
        if {[llength [lindex $values 0]] == 2} {
            lappend header $name $name
        } else {
            lappend header $name
        }
    }
    set channel [open $path w]
    puts $channel " [join [lmap name $header {format %-17s $name}] {}]"
    for {set i 0} {$i < $count} {incr i} {
        set fields {}
        foreach {name values} $columns {
            foreach value [lindex $values $i] {
                lappend fields [format "% .10e" $value]
            }
        }
        puts $channel " [join $fields {  }]"
    }
    close $channel
    return $path
}

proc cexp {phase} {
    list [expr {cos($phase)}] [expr {sin($phase)}]
}

proc cscale {factor x} {
    lassign $x a b
    list [expr {$factor * $a}] [expr {$factor * $b}]
}

proc cadd {x y} {
    lassign $x a b
    lassign $y c d
    list [expr {$a + $c}] [expr {$b + $d}]
}

proc frequencies {start stop step} {
    set count [expr {int(round(($stop - $start) / $step))}]
    set result {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend result [expr {$start + $i * $step}]
    }
    return $result
}

# SYNTHETIC TRANSISTOR RUN

set truth {
    rin 57.0 lin 0.8e-9 cin 300e-15 gm 26e-3 a3 -58e-3 af 0.78 rt 110.0 lt 1.9e-9 ct 2.15e-12
}

# Writes band.txt and gate.txt of a circuit that is the model itself, driven from a 50 ohm
# source, with an excess phase lag of delay seconds at the output and a quadratic term in
# the gate sweep. Options override the truth above and the sweeps.
proc write_transistor_run {directory args} {
    set p [dict merge $::truth {
        second 0.1 delay 20e-12 start 1.5e9 stop 3.5e9 step 10e6 gate_step 5e-3 gate_span 60e-3
    } $args]
    dict with p {}

    set frequency [frequencies $start $stop $step]
    set emf {}
    set input {}
    set current {}
    set tank {}
    set output {}
    foreach f $frequency {
        set w [knivel::model::omega $f]
        set impedance [list $rin [expr {$w * $lin - 1.0 / ($w * $cin)}]]
        set i [knivel::model::cdiv {1.0 0.0} [cadd {50.0 0.0} $impedance]]
        set vgs [knivel::model::cdiv $i [list 0.0 [expr {$w * $cin}]]]
        set zt [knivel::model::cdiv {1.0 0.0} [list [expr {1.0 / $rt}] [expr {$w * $ct - 1.0 / ($w * $lt)}]]]
        set out [cscale [expr {-$gm}] [knivel::model::cmul [knivel::model::cmul $vgs $zt] [cexp [expr {-$w * $delay}]]]]
        lappend emf {1.0 0.0}
        lappend input [knivel::model::cmul $i $impedance]
        lappend current $i
        lappend tank $out
        lappend output [cscale $af $out]
    }
    write_columns [file join $directory band.txt] [list frequency $frequency v(emf) $emf \
        v(rfin) $input v(rfout) $output v(xdut.out) $tank i(vsense) $current]

    # The source follows the gate by 5% of the sweep, so the sweep is not the gate voltage.
    set sweep [frequencies [expr {-$gate_span}] $gate_span $gate_step]
    set gate {}
    set source {}
    set drain {}
    foreach s $sweep {
        set x [expr {0.95 * $s}]
        lappend source [expr {0.004 + 0.05 * $s}]
        lappend gate [expr {0.004 + 0.05 * $s + 0.92 + $x}]
        lappend drain [expr {4e-3 + $gm * $x + $second * $x * $x + $a3 * $x * $x * $x}]
    }
    write_columns [file join $directory gate.txt] [list v-sweep $sweep v(rfg) $gate v(src) $source i(vcore) $drain]
    return $directory
}

# Writes noise.txt and the model's three noise runs at 2.40, 2.44 and 2.48 GHz for a
# transistor noise of en and in, from a floor and the gains of each unit source.
proc write_noise_run {directory en in {floor 3.0e-10} {voltageGain {0.85 0.80 0.75}} {currentGain {2400 2500 2600}}} {
    set frequency {2.40e9 2.44e9 2.48e9}
    set target {}
    set voltage {}
    set current {}
    set floors {}
    foreach a $voltageGain b $currentGain {
        lappend floors $floor
        lappend target [expr {sqrt($floor ** 2 + $en ** 2 * $a + $in ** 2 * $b)}]
        lappend voltage [expr {sqrt($floor ** 2 + 1e-18 * $a)}]
        lappend current [expr {sqrt($floor ** 2 + 1e-24 * $b)}]
    }
    write_columns [file join $directory noise.txt] [list frequency $frequency inoise_spectrum $target]
    write_columns [file join $directory noise_floor.txt] [list frequency $frequency inoise_spectrum $floors]
    write_columns [file join $directory noise_voltage.txt] [list frequency $frequency inoise_spectrum $voltage]
    write_columns [file join $directory noise_current.txt] [list frequency $frequency inoise_spectrum $current]
    return $directory
}

proc replace_in_file {path old new} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set index [string first $old $text]
    if {$index < 0} {
        error "$path holds no $old"
    }
    set channel [open $path w]
    puts -nonewline $channel [string replace $text $index [expr {$index + [string length $old] - 1}] $new]
    close $channel
}
