package require Tcl 8.6

namespace eval knivel::measure {
    namespace export read_wrdata even_step last_window numbered_records bin_amplitude tone_amplitude gain_db s11_db \
        worst_s11_db mu least_mu run_settings rising_crossings count_rises_between

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc knivel::measure::fail {message} {
    return -code error -level 2 -errorcode {KNIVEL MEASURE} $message
}

# WRDATA FILES

# Reads a file written by wrdata with wr_singlescale and wr_vecnames set. The columns
# argument maps each vector name wanted to real or complex; the result maps the same
# names to lists of numbers, a complex value being a {real imaginary} pair.
proc knivel::measure::read_wrdata {path columns} {
    variable number

    if {![file isfile $path]} {
        fail "$path: file not found"
    }
    set channel [open $path r]
    set text [string trimright [read $channel]]
    close $channel
    if {$text eq ""} {
        fail "$path: file is empty"
    }

    set lines [split $text \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[regexp "^$number\$" [lindex $header 0]]} {
        fail "$path: first line holds numbers, not vector names (set wr_vecnames before wrdata)"
    }

    # Names are compared in lower case, because ngspice ignores case in vector names. A
    # complex vector is written as two columns under the same name.
    set groups {}
    set width 0
    for {set i 0} {$i < [llength $header]} {incr i} {
        set name [string tolower [lindex $header $i]]
        if {[dict exists $groups $name]} {
            fail "$path: header names [lindex $header $i] twice"
        }
        if {[string tolower [lindex $header $i+1]] eq $name} {
            dict set groups $name [list complex $width]
            incr width 2
            incr i
        } else {
            dict set groups $name [list real $width]
            incr width
        }
    }

    # wanted columns
    set wanted {}
    dict for {name kind} $columns {
        set key [string tolower $name]

        # A deck may write a node voltage by its bare node name.
        if {![dict exists $groups $key] && [regexp {^v\(([^,()]+)\)$} $key -> node]} {
            set key $node
        }
        if {![dict exists $groups $key]} {
            fail "$path: header has no vector $name (header: [join $header])"
        }
        lassign [dict get $groups $key] found index
        if {$found ne $kind} {
            fail "$path: vector $name is $found, expected $kind"
        }
        lappend wanted $name $kind $index
    }

    # data rows
    if {[llength $lines] < 2} {
        fail "$path: no data rows"
    }
    set row "^\\s*${number}(?:\\s+${number}){[expr {$width - 1}]}\\s*$"
    set series [lrepeat [expr {[llength $wanted] / 3}] {}]
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        if {![regexp $row $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != $width} {
                fail "$path line $lineNumber: [llength $fields] fields, expected $width"
            }
            foreach field $fields {
                if {![regexp "^$number$" $field]} {
                    fail "$path line $lineNumber: not a number: $field"
                }
            }
        }

        # A line that matched the row pattern is a valid Tcl list.
        set k 0
        foreach {name kind index} $wanted {
            if {$kind eq "real"} {
                lset series $k end+1 [lindex $line $index]
            } else {
                lset series $k end+1 [lrange $line $index $index+1]
            }
            incr k
        }
    }

    set result {}
    foreach {name kind index} $wanted values $series {
        dict set result $name $values
    }
    return $result
}

# TONE AND GAIN

# Returns the step of an evenly sampled record. A deviation from the even grid of 1e-8 of
# the time itself is allowed, because wrdata rounds the time to the digits that it prints.
proc knivel::measure::even_step {time} {
    set count [llength $time]
    if {$count < 2} {
        fail "fewer than two samples"
    }
    set start [lindex $time 0]
    set step [expr {([lindex $time end] - $start) / ($count - 1)}]
    if {!($step > 0)} {
        fail "time does not increase"
    }
    set i 0
    foreach t $time {
        if {abs($t - ($start + $i * $step)) > 1e-3 * $step + 1e-8 * abs($t)} {
            fail "time is not evenly spaced at sample $i (t = $t s, step [format %.6g $step] s)"
        }
        incr i
    }
    return $step
}

# Returns the first index, the sample count and the step of the last stretch of an evenly
# sampled record that spans the given time, named in messages, with at least perPeriod
# samples a period at the highest frequency to be read from it.
proc knivel::measure::last_window {time span name highest perPeriod} {
    set step [even_step $time]
    set count [llength $time]

    if {$step > 1.0 / ($perPeriod * $highest)} {
        fail "step [format %.6g $step] s gives fewer than $perPeriod samples a period at [format %.6g $highest] Hz"
    }
    set exact [expr {$span / $step}]
    set samples [expr {round($exact)}]
    if {abs($exact - $samples) > 1e-6 * $exact} {
        fail "the $name of [format %.6g $span] s is not a whole number of steps of [format %.6g $step] s"
    }
    if {$samples > $count} {
        fail "record of [format %.6g [expr {($count - 1) * $step}]] s is shorter than the $name of [format %.6g $span] s"
    }
    list [expr {$count - $samples}] $samples $step
}

# Returns the paths of STEM1.txt, STEM2.txt and on in a folder, up to the highest number
# present, so that a gap fails as a missing file when the records are read.
proc knivel::measure::numbered_records {directory stem kind} {
    set last 0
    foreach path [glob -nocomplain -directory $directory -tails $stem*.txt] {
        if {![regexp "^${stem}(\[1-9\]\[0-9\]*)\\.txt\$" $path -> index]} {
            fail "$path: not a record name of the form ${stem}N.txt"
        }
        set last [expr {max($last, $index)}]
    }
    if {$last == 0} {
        fail "$directory: no $kind records (${stem}1.txt and on)"
    }
    set paths {}
    for {set index 1} {$index <= $last} {incr index} {
        lappend paths [file join $directory $stem$index.txt]
    }
    return $paths
}

# Single-bin DFT, the peak amplitude of one frequency over the window
proc knivel::measure::bin_amplitude {values first samples step frequency} {
    set omega [expr {2.0 * acos(-1.0) * $frequency * $step}]
    set real 0.0
    set imaginary 0.0
    set n 0
    foreach value [lrange $values $first [expr {$first + $samples - 1}]] {
        set phase [expr {$omega * $n}]
        set real [expr {$real + $value * cos($phase)}]
        set imaginary [expr {$imaginary - $value * sin($phase)}]
        incr n
    }
    expr {2.0 * hypot($real, $imaginary) / $samples}
}

# Fits a sine, a cosine and an offset by least squares over the last whole number of
# periods, and returns the peak amplitude.
proc knivel::measure::tone_amplitude {time values frequency} {
    set count [llength $time]
    if {$count != [llength $values]} {
        fail "tone: [llength $values] values for $count time points"
    }
    if {[catch {even_step $time} step]} {
        fail "tone: $step"
    }

    set period [expr {1.0 / $frequency}]
    if {$step > $period / 8.0} {
        fail "tone: step $step s gives fewer than 8 samples a period at $frequency Hz"
    }
    set periods [expr {int(floor(($count - 1) * $step / $period + 1e-6))}]
    if {$periods < 1} {
        fail "tone: record shorter than one period at $frequency Hz"
    }
    set first [expr {$count - 1 - int(floor($periods * $period / $step + 1e-6))}]

    # normal equations
    set sums [lrepeat 9 0.0]
    lassign {0.0 0.0 0.0} targetCos targetSin targetOne
    set omega [expr {2.0 * acos(-1.0) * $frequency * $step}]
    for {set i $first} {$i < $count} {incr i} {
        set phase [expr {$omega * ($i - $first)}]
        set c [expr {cos($phase)}]
        set s [expr {sin($phase)}]
        set y [lindex $values $i]
        set basis [list $c $s 1.0]
        set k 0
        foreach u $basis {
            foreach v $basis {
                lset sums $k [expr {[lindex $sums $k] + $u * $v}]
                incr k
            }
        }
        set targetCos [expr {$targetCos + $c * $y}]
        set targetSin [expr {$targetSin + $s * $y}]
        set targetOne [expr {$targetOne + $y}]
    }

    lassign [solve3 $sums [list $targetCos $targetSin $targetOne]] cosine sine
    return [expr {hypot($cosine, $sine)}]
}

proc knivel::measure::determinant3 {m} {
    lassign $m a b c d e f g h i
    expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}
}

proc knivel::measure::solve3 {matrix target} {
    set determinant [determinant3 $matrix]
    if {$determinant == 0} {
        fail "tone: singular fit"
    }
    set solution {}
    foreach column {0 1 2} {
        set replaced $matrix
        foreach row {0 1 2} {
            lset replaced [expr {3 * $row + $column}] [lindex $target $row]
        }
        lappend solution [expr {[determinant3 $replaced] / $determinant}]
    }
    return $solution
}

# A matched load sees half the EMF of its source, hence the factor 2.
proc knivel::measure::gain_db {time emf output frequency} {
    set source [tone_amplitude $time $emf $frequency]
    set load [tone_amplitude $time $output $frequency]
    if {$source == 0 || $load == 0} {
        fail "tone: no tone at $frequency Hz (source $source V, output $load V)"
    }
    expr {20.0 * log10(2.0 * $load / $source)}
}

# S-PARAMETERS

proc knivel::measure::cmul {x y} {
    lassign $x a b
    lassign $y c d
    list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]
}

proc knivel::measure::csub {x y} {
    lassign $x a b
    lassign $y c d
    list [expr {$a - $c}] [expr {$b - $d}]
}

proc knivel::measure::conj {x} {
    lassign $x a b
    list $a [expr {-$b}]
}

proc knivel::measure::cabs {x} {
    lassign $x a b
    expr {hypot($a, $b)}
}

proc knivel::measure::s11_db {s11} {
    set magnitude [cabs $s11]
    if {$magnitude == 0} {
        fail "sp: S11 is zero"
    }
    expr {20.0 * log10($magnitude)}
}

# Widen the band by 1e-8 of its upper edge, because wrdata prints frequencies to nine
# significant digits and a point on an edge can come out just beyond it.
proc knivel::measure::worst_s11_db {frequency s11 low high} {
    set margin [expr {1e-8 * abs($high)}]
    set worst {}
    foreach f $frequency value $s11 {
        if {$f < $low - $margin || $f > $high + $margin} {
            continue
        }
        set db [s11_db $value]
        if {$worst eq "" || $db > $worst} {
            set worst $db
        }
    }
    if {$worst eq ""} {
        fail "sp: no frequency point from $low to $high Hz"
    }
    return $worst
}

# Edwards-Sinsky stability factor
proc knivel::measure::mu {s11 s12 s21 s22} {
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set denominator [expr {[cabs [csub $s22 [cmul $delta [conj $s11]]]] + [cabs [cmul $s12 $s21]]}]
    if {$denominator == 0} {
        fail "sp: mu undefined, its denominator is zero"
    }
    expr {(1.0 - [cabs $s11] ** 2) / $denominator}
}

proc knivel::measure::least_mu {s11 s12 s21 s22} {
    if {[llength $s11] == 0} {
        fail "sp: no frequency points"
    }
    set least {}
    foreach a $s11 b $s12 c $s21 d $s22 {
        set value [mu $a $b $c $d]
        if {$least eq "" || $value < $least} {
            set least $value
        }
    }
    return $least
}

# RUN SETTINGS

# Returns the run folder and the supply of a bench's run, from the variables that signoff sets.
proc knivel::measure::run_settings {} {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            fail "$name is not set"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || !($vdd > 0)} {
        fail "SIGNOFF_VDD is not a positive number: $vdd"
    }
    list $::env(SIGNOFF_DIR) $vdd
}

# EDGES

proc knivel::measure::rising_crossings {time values threshold} {
    set crossings {}
    set previousTime {}
    foreach t $time v $values {
        if {$previousTime ne "" && $previousValue < $threshold && $v >= $threshold} {
            lappend crossings [expr {$previousTime + ($threshold - $previousValue) * ($t - $previousTime) / ($v - $previousValue)}]
        }
        set previousTime $t
        set previousValue $v
    }
    return $crossings
}

# Counts rising edges of one column after the first rise of the start column and up to
# the first rise of the stop column that follows it. All rises are upward crossings of
# the threshold.
proc knivel::measure::count_rises_between {data timeName edgeName startName stopName threshold} {
    set time [dict get $data $timeName]
    set previous [lindex $time 0]
    foreach t $time {
        if {$t < $previous} {
            fail "edges: $timeName goes backwards at $t"
        }
        set previous $t
    }

    set start [lindex [rising_crossings $time [dict get $data $startName] $threshold] 0]
    if {$start eq ""} {
        fail "edges: $startName never rises through $threshold"
    }

    set stop {}
    foreach t [rising_crossings $time [dict get $data $stopName] $threshold] {
        if {$t > $start} {
            set stop $t
            break
        }
    }
    if {$stop eq ""} {
        fail "edges: $stopName never rises through $threshold after $startName at [format %.6g $start] s"
    }

    set count 0
    foreach t [rising_crossings $time [dict get $data $edgeName] $threshold] {
        if {$t > $start && $t <= $stop} {
            incr count
        }
    }
    return $count
}

package provide knivel::measure 1.0
