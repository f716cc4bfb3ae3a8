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
    ::math::complexnumbers::exp [list 0.0 $phase]
}

proc cscale {factor x} {
    knivel::model::cmul [list $factor 0.0] $x
}

interp alias {} cadd {} ::math::complexnumbers::+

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
# the gate sweep. Options override the truth above and the sweeps, share scales the drain
# current that reaches the tank but not the gate sweep, and band names the band file.
proc write_transistor_run {directory args} {
    set p [dict merge $::truth {
        second 0.1 delay 20e-12 start 1.5e9 stop 3.5e9 step 10e6 gate_step 5e-3 gate_span 60e-3
        share 1.0 band band.txt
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
        set out [cscale [expr {-$share * $gm}] [knivel::model::cmul [knivel::model::cmul $vgs $zt] [cexp [expr {-$w * $delay}]]]]
        lappend emf {1.0 0.0}
        lappend input [knivel::model::cmul $i $impedance]
        lappend current $i
        lappend tank $out
        lappend output [cscale $af $out]
    }
    write_columns [file join $directory $band] [list frequency $frequency v(emf) $emf \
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

# NOISE RUNS

# Each source of the synthetic noise runs is a resistance and a series inductance before a
# 10 pF block, like the board's, so that the reactance moves across the band.
set noise_sources {0 {50.0 10.7e-9} 1 {50.0 8.025e-9} 2 {50.0 13.375e-9} 3 {100.0 10.7e-9}}

proc source_impedance {source frequency} {
    lassign [dict get $::noise_sources $source] resistance inductance
    set w [knivel::model::omega $frequency]
    list $resistance [expr {$w * $inductance - 1.0 / ($w * 10e-12)}]
}

# Input noise of a two-port with en, in and the correlation c = <in en*>/(in en), whose
# imaginary part scales with f/fc as the model's does, behind a source impedance zs. It is
# |en x + zs in (c' x + sqrt(1 - |c|^2) y)|^2 for independent unit noises x and y, and a
# magnitude above 1 gives the noise of no physical two-port.
proc two_port_noise {en in magnitude phase frequency zs floor} {
    set radians [expr {$phase * acos(-1.0) / 180.0}]
    set w [expr {$frequency / 2.44e9}]
    set correlated [list [expr {$magnitude * cos($radians)}] [expr {$w * $magnitude * sin($radians)}]]
    set shared [cadd [list $en 0.0] [knivel::model::cmul $zs [cscale $in $correlated]]]
    set separate2 [expr {([knivel::model::cabs $zs] * $in) ** 2 * (1.0 - $magnitude * $magnitude)}]
    expr {sqrt($floor ** 2 + [knivel::model::cabs $shared] ** 2 + $separate2)}
}

# Writes the transistors' noise of one mode at each source for a known en, in and
# correlation, and the model's floor and unit cases at the same points.
proc write_noise_run {directory mode en in magnitude phase {floor 3.0e-10} {sources {}}} {
    if {$sources eq ""} {
        set sources [dict keys $::noise_sources]
    }
    set frequency {2.40e9 2.44e9 2.48e9}
    set cases {floor {0 0 0 0} voltage {1e-9 0 0 0} current {0 1e-12 0 0} real {1e-9 1e-12 1 0} imaginary {1e-9 1e-12 1 90}}
    foreach source $sources {
        set target [lmap f $frequency {two_port_noise $en $in $magnitude $phase $f [source_impedance $source $f] $floor}]
        write_columns [file join $directory noise_${mode}_$source.txt] [list frequency $frequency inoise_spectrum $target]
        dict for {case unit} $cases {
            set spectrum [lmap f $frequency {two_port_noise {*}$unit $f [source_impedance $source $f] $floor}]
            write_columns [file join $directory unit_${case}_${mode}_$source.txt] [list frequency $frequency inoise_spectrum $spectrum]
        }
    }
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
