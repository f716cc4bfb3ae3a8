set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas model_fit.tcl]

set center 2.44e9
set low 2.40e9
set high 2.48e9
set span_low 1.5e9
set span_high 3.5e9

# Noise sources as factors of the source resistance and of the board's series inductance,
# the nominal source first. Four points of the source impedance that lie on no common circle
# tell the noise voltage, the noise current and both parts of their correlation apart.
set sources {
    0 {1 1}
    1 {1 0.75}
    2 {1 1.25}
    3 {2 1}
}

proc stop {message} {
    puts stderr "model bench: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        stop "$name is not set"
    }
    return $::env($name)
}

# DECKS

# Inlines every .include of a file under $ROOT, because ngspice does not expand $ROOT in
# an included file, and puts each placeholder's file or value in its place.
proc expand {path substitutions} {
    if {![file isfile $path]} {
        stop "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^\.include\s+\$ROOT/(\S+)\s*$} $line -> relative]} {
            set inner [split [expand [file join $::root $relative] $substitutions] \n]
            lappend lines "* [file tail $relative]" {*}[lrange $inner 1 end]
            continue
        }
        lappend lines [string map $substitutions $line]
    }
    join $lines \n
}

proc write_deck {template name substitutions} {
    set text [expand [file join $::root benches $template] $substitutions]
    if {[regexp -line {^.*\$[A-Z_]+.*$} $text line]} {
        stop "$template: placeholder left in $name.spice: $line"
    }
    set deck [file join $::work $name.spice]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    return $deck
}

# Runs ngspice in the run folder and returns its log. A run fails on a non-zero exit and
# on any error line, since ngspice goes on after many errors and exits 0.
proc simulate {deck} {
    set log [file rootname $deck].log
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set pattern {^.*(?:\merror\M|aborted|timestep too small|can't find|no such vector|not found).*$}
    set found [regexp -nocase -line $pattern $text line]
    if {$status && !$found} {
        set line "ngspice stopped ($message)"
    }
    if {$status || $found} {
        stop "[file tail $deck]: [string trim $line] (see $log)"
    }
    return $text
}

proc logged {text name deck} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![knivel::model::finite $value]} {
        stop "$deck printed no number for $name"
    }
    return $value
}

proc model_card {parameters names} {
    join [lmap name $names {format %s=%.10g $name [dict get $parameters $name]}] " "
}

# PARAMETER NAMES

proc signal_names {} {
    set names {gm a3 af lt idd fc}
    foreach mode $knivel::model::modes {
        set tail [knivel::model::suffix $mode]
        lappend names rin$tail lin$tail cin$tail rt$tail ct$tail
        if {$mode ne "00"} {
            lappend names share$tail
        }
    }
    return $names
}

proc noise_names {} {
    set names {}
    foreach mode $knivel::model::modes {
        set tail [knivel::model::suffix $mode]
        lappend names en$tail in$tail correlation$tail correlation_phase$tail
    }
    return $names
}

# the fitted signal parameters with one noise case in every mode
proc noise_card {parameters en in correlation phase} {
    foreach mode $knivel::model::modes {
        set tail [knivel::model::suffix $mode]
        dict set parameters en$tail $en
        dict set parameters in$tail $in
        dict set parameters correlation$tail $correlation
        dict set parameters correlation_phase$tail $phase
    }
    model_card $parameters [concat [signal_names] [noise_names]]
}

proc main {} {
    global root work center low high span_low span_high sources

    set work [file normalize [setting SIGNOFF_DIR]]
    set header [file normalize [setting SIGNOFF_HEADER]]
    set netlist [file normalize [setting SIGNOFF_NETLIST]]
    set corner [setting SIGNOFF_CORNER]
    foreach path [list $header $netlist] {
        if {![file isfile $path]} {
            stop "missing $path"
        }
    }

    # The gain decode of the small-signal sources is built from the kit's cells, which the
    # bench's netlist does not hold.
    set kit [file join [setting PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file isfile $kit]} {
        stop "missing $kit"
    }
    foreach tool {openvaf ngspice} {
        if {[auto_execok $tool] eq ""} {
            stop "$tool not found on PATH"
        }
    }
    file mkdir $work
    cd $work

    set channel [open .spiceinit w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel

    # MODEL BUILD
    file delete knivel.osdi
    if {[catch {exec openvaf [file join $root model knivel.va] -o knivel.osdi > openvaf.log 2>@1}]
        || ![file isfile knivel.osdi]} {
        stop "openvaf failed, see [file join $work openvaf.log]"
    }

    # TRANSISTOR RUNS
    set sourceNames [dict keys $sources]
    set sourceSettings [list {$SOURCES} $sourceNames \
        {$RESISTANCE_FACTORS} [lmap factors [dict values $sources] {lindex $factors 0}] \
        {$INDUCTANCE_FACTORS} [lmap factors [dict values $sources] {lindex $factors 1}]]
    set includes [list {$SIGNOFF_HEADER} $header {$SIGNOFF_NETLIST} $netlist {$KIT_CELLS} $kit]
    set log [simulate [write_deck model_transistor.spice transistor [concat $includes $sourceSettings]]]
    set code [logged $log code transistor.spice]
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        stop "transistor.spice: code $code is not a 5-bit code"
    }
    set supply [logged $log idd transistor.spice]
    simulate [write_deck model_gate.spice gate [concat $includes [list {$CODE} $code]]]

    # SIGNAL FIT
    set parameters [knivel::model::fit_modes $work $center $low $high $span_low $span_high]
    dict set parameters idd $supply
    dict set parameters fc $center

    # NOISE FIT
    set noiseSettings [list {$SIGNOFF_HEADER} $header \
        {$FLOOR} [noise_card $parameters 0 0 0 0] \
        {$VOLTAGE} [noise_card $parameters $knivel::model::unit_voltage 0 0 0] \
        {$CURRENT} [noise_card $parameters 0 $knivel::model::unit_current 0 0] \
        {$REAL} [noise_card $parameters $knivel::model::unit_voltage $knivel::model::unit_current 1 0] \
        {$IMAGINARY} [noise_card $parameters $knivel::model::unit_voltage $knivel::model::unit_current 1 90]]
    simulate [write_deck model_noise.spice model_noise [concat $noiseSettings $sourceSettings]]
    foreach mode $knivel::model::modes {
        set tail [knivel::model::suffix $mode]
        dict for {name value} [knivel::model::fit_noise $work $mode $sourceNames $center] {
            dict set parameters $name$tail $value
        }
    }

    # MODEL IN THE FIXTURE
    set card [model_card $parameters [concat [signal_names] [noise_names]]]
    set log [simulate [write_deck model_fixture.spice model [list {$SIGNOFF_HEADER} $header {$PARAMETERS} $card]]]
    set modelSupply [logged $log idd model.spice]
    if {abs($modelSupply - $supply) > 1e-6 * abs($supply)} {
        stop "model.spice: supply current $modelSupply A against the fitted $supply A"
    }

    # FIGURES
    set lines {}
    set figures [knivel::model::figures $work $parameters $center $low $high $span_low $span_high $sourceNames $center]
    foreach {name value} [concat $figures [list code $code]] {
        if {![knivel::model::finite $value]} {
            stop "$name is not a number: $value"
        }
        lappend lines [format "%s = %.6g" $name $value]
    }
    set channel [open params.txt w]
    puts $channel "* $corner"
    puts $channel ".model lna knivel $card"
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
}

if {[catch main message]} {
    stop $message
}
