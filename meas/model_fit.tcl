package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval knivel::model {
    namespace export band index_at least_squares input_fit tank_fit cubic_fit noise_fit \
        tank_target gain_db gain_error_db nf_db input_impedance gate_ratio iip3_dbm \
        fit_transistor fit_noise worst_gain_error figures

    variable boltzmann 1.380649e-23
    variable reference_temperature 290.0
    variable source_resistance 50.0

    # unit sources of the model's noise runs
    variable unit_voltage 1e-9
    variable unit_current 1e-12
}

proc knivel::model::fail {message} {
    return -code error -level 2 -errorcode {KNIVEL MODEL} $message
}

proc knivel::model::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}
}

# COMPLEX NUMBERS

proc knivel::model::cdiv {x y} {
    lassign $x a b
    lassign $y c d
    set scale [expr {$c * $c + $d * $d}]
    if {$scale == 0} {
        fail "division by a complex zero"
    }
    list [expr {($a * $c + $b * $d) / $scale}] [expr {($b * $c - $a * $d) / $scale}]
}

proc knivel::model::cmul {x y} {
    knivel::measure::cmul $x $y
}

proc knivel::model::cabs {x} {
    knivel::measure::cabs $x
}

proc knivel::model::omega {frequency} {
    expr {2.0 * acos(-1.0) * $frequency}
}

# FREQUENCY POINTS

# Widen the band by 1e-8 of its upper edge, because wrdata prints frequencies to nine
# significant digits and a point on an edge can come out just beyond it.
proc knivel::model::band {frequency low high} {
    set margin [expr {1e-8 * abs($high)}]
    set indices {}
    set i 0
    foreach f $frequency {
        if {$f >= $low - $margin && $f <= $high + $margin} {
            lappend indices $i
        }
        incr i
    }
    return $indices
}

proc knivel::model::index_at {frequency target} {
    set i 0
    foreach f $frequency {
        if {abs($f - $target) <= 1e-8 * abs($target)} {
            return $i
        }
        incr i
    }
    fail "no frequency point at $target Hz"
}

# LEAST SQUARES

# rows of {u1 u2 ... y}, normal equations
proc knivel::model::least_squares {rows} {
    set size [expr {[llength [lindex $rows 0]] - 1}]
    if {$size < 1} {
        fail "least squares: no basis functions"
    }
    if {[llength $rows] < $size} {
        fail "least squares: [llength $rows] rows for $size coefficients"
    }

    set matrix [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    foreach row $rows {
        if {[llength $row] != $size + 1} {
            fail "least squares: row of [llength $row] values, expected [expr {$size + 1}]"
        }
        set target [lindex $row end]
        for {set i 0} {$i < $size} {incr i} {
            set ui [lindex $row $i]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $ui * [lindex $row $j]}]
            }
            lset matrix $i $size [expr {[lindex $matrix $i $size] + $ui * $target}]
        }
    }

    set largest 0.0
    for {set i 0} {$i < $size} {incr i} {
        set largest [expr {max($largest, abs([lindex $matrix $i $i]))}]
    }

    # elimination
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $largest} {
            fail "least squares: singular fit"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
        }
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j <= $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }

    # back substitution
    set solution [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $size]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $solution
}

# y = a*w - b/w over the band. w is scaled to the band's upper edge, because in radians
# a second the normal equations are singular to working precision.
proc knivel::model::reactance_fit {what frequency values low high {bounded 0}} {
    set indices [band $frequency $low $high]
    if {[llength $indices] < 4} {
        fail "$what: [llength $indices] points from $low to $high Hz, a fit needs at least 4"
    }
    set scale [omega $high]
    set rows {}
    foreach i $indices {
        set w [expr {[omega [lindex $frequency $i]] / $scale}]
        lappend rows [list $w [expr {-1.0 / $w}] [lindex $values $i]]
    }
    lassign [least_squares $rows] a b

    # first coefficient held at zero
    if {$bounded && $a < 0} {
        set a 0.0
        set rows [lmap row $rows {lrange $row 1 2}]
        set b [lindex [least_squares $rows] 0]
    }
    list [expr {$a / $scale}] [expr {$b * $scale}]
}

# INPUT

# The extracted gate shows a slightly negative series inductance over the band, so lin
# is held at zero rather than refused.
proc knivel::model::input_fit {frequency impedance low high} {
    set reactance {}
    foreach z $impedance {
        lappend reactance [lindex $z 1]
    }
    lassign [reactance_fit input $frequency $reactance $low $high 1] inductance elastance
    if {![finite $inductance] || $inductance < 0} {
        fail "input: fitted inductance is negative ($inductance H)"
    }
    if {![finite $elastance] || $elastance <= 0} {
        fail "input: fitted capacitance is not positive (1/C = $elastance 1/F)"
    }

    # band mean of the real part
    set sum 0.0
    set indices [band $frequency $low $high]
    foreach i $indices {
        set sum [expr {$sum + [lindex $impedance $i 0]}]
    }
    set resistance [expr {$sum / [llength $indices]}]
    if {![finite $resistance] || $resistance <= 0} {
        fail "input: mean resistance from $low to $high Hz is not positive ($resistance ohm)"
    }
    dict create rin $resistance lin $inductance cin [expr {1.0 / $elastance}]
}

proc knivel::model::input_impedance {parameters frequency} {
    set w [omega $frequency]
    list [dict get $parameters rin] \
        [expr {$w * [dict get $parameters lin] - 1.0 / ($w * [dict get $parameters cin])}]
}

# TANK

# Impedance that the model's drain current must see for its output to equal the
# transistors' at the same input current. The drain current leaves the tank, hence the
# minus sign.
proc knivel::model::tank_target {frequency output inputCurrent follower cin gm} {
    if {$follower <= 0 || $gm <= 0 || $cin <= 0} {
        fail "tank: follower gain, gm and cin must be positive ($follower, $gm S, $cin F)"
    }
    set target {}
    foreach f $frequency v $output i $inputCurrent {
        set w [omega $f]
        set ratio [cdiv $v [list [expr {$follower * [lindex $i 0]}] [expr {$follower * [lindex $i 1]}]]]
        set scale [expr {-$w * $cin / $gm}]
        lappend target [cmul $ratio [list 0.0 $scale]]
    }
    return $target
}

# The target's phase carries an excess lag of the cascode that no parallel tank can hold,
# so the tank is fitted to its magnitude alone. 1/|Zt|^2 = 1/rt^2 - 2 ct/lt + ct^2 w^2 +
# 1/(lt w)^2 is linear in its three coefficients, and rows weighted by |Zt|^2 fit the
# relative error. No point is met exactly, so the gain at the centre is a residual of the fit.
proc knivel::model::tank_fit {frequency impedance low high} {
    set indices [band $frequency $low $high]
    if {[llength $indices] < 6} {
        fail "tank: [llength $indices] points from $low to $high Hz, a fit needs at least 6"
    }
    set scale [omega [expr {sqrt($low * $high)}]]
    set rows {}
    foreach i $indices {
        set magnitude2 [expr {[cabs [lindex $impedance $i]] ** 2}]
        if {$magnitude2 == 0} {
            fail "tank: target impedance is zero at [lindex $frequency $i] Hz"
        }
        set s2 [expr {([omega [lindex $frequency $i]] / $scale) ** 2}]
        lappend rows [list $magnitude2 [expr {$s2 * $magnitude2}] [expr {$magnitude2 / $s2}] 1.0]
    }
    lassign [least_squares $rows] offset capacitance2 reluctance2
    if {![finite $capacitance2] || $capacitance2 <= 0} {
        fail "tank: fitted capacitance is not positive (ct^2 w^2 term $capacitance2)"
    }
    if {![finite $reluctance2] || $reluctance2 <= 0} {
        fail "tank: fitted inductance is not positive (1/(lt w)^2 term $reluctance2)"
    }
    set capacitance [expr {sqrt($capacitance2) / $scale}]
    set inductance [expr {1.0 / (sqrt($reluctance2) * $scale)}]

    set conductance2 [expr {$offset + 2.0 * sqrt($capacitance2 * $reluctance2)}]
    if {![finite $conductance2] || $conductance2 <= 0} {
        fail "tank: fitted conductance is not positive (1/rt^2 = $conductance2 S^2)"
    }
    dict create rt [expr {1.0 / sqrt($conductance2)}] lt $inductance ct $capacitance
}

# THIRD-ORDER TERM

# x is scaled to its largest magnitude first, because volts cubed leave the normal
# equations badly conditioned.
proc knivel::model::cubic_fit {x y} {
    if {[llength $x] != [llength $y]} {
        fail "cubic: [llength $y] values for [llength $x] points"
    }
    if {[llength $x] < 8} {
        fail "cubic: [llength $x] points, a fit needs at least 8"
    }
    set span 0.0
    foreach value $x {
        set span [expr {max($span, abs($value))}]
    }
    if {$span == 0} {
        fail "cubic: every point at the same x"
    }
    set rows {}
    foreach u $x v $y {
        set s [expr {$u / $span}]
        lappend rows [list 1.0 $s [expr {$s * $s}] [expr {$s * $s * $s}] $v]
    }
    set coefficients {}
    set power 0
    foreach c [least_squares $rows] {
        lappend coefficients [expr {$c / $span ** $power}]
        incr power
    }
    return $coefficients
}

# NOISE

# en^2 and in^2 meet the transistors' added noise exactly at the centre, and in relative
# least squares at the other frequencies, both kept non-negative.
proc knivel::model::noise_fit {target floor voltage current center} {
    variable unit_voltage
    variable unit_current

    set count [llength $target]
    foreach list [list $floor $voltage $current] {
        if {[llength $list] != $count} {
            fail "noise: [llength $list] model points for $count transistor points"
        }
    }
    if {$count < 2 || $center < 0 || $center >= $count} {
        fail "noise: $count points with the centre at index $center, a fit needs another point"
    }

    set wanted {}
    set voltageGain {}
    set currentGain {}
    foreach t $target f $floor v $voltage c $current {
        lappend wanted [expr {$t * $t - $f * $f}]
        lappend voltageGain [expr {($v * $v - $f * $f) / ($unit_voltage * $unit_voltage)}]
        lappend currentGain [expr {($c * $c - $f * $f) / ($unit_current * $unit_current)}]
    }

    set needed [lindex $wanted $center]
    if {$needed <= 0} {
        fail "noise: the model without its sources is as noisy as the transistors at the centre"
    }

    # ends of the exact line
    set ends {}
    if {[lindex $voltageGain $center] > 0} {
        lappend ends [list [expr {$needed / [lindex $voltageGain $center]}] 0.0]
    }
    if {[lindex $currentGain $center] > 0} {
        lappend ends [list 0.0 [expr {$needed / [lindex $currentGain $center]}]]
    }
    if {[llength $ends] == 0} {
        fail "noise: neither unit source adds noise at the centre"
    }
    if {[llength $ends] == 1} {
        lappend ends [lindex $ends 0]
    }
    lassign $ends first second

    # relative residuals along the line
    set numerator 0.0
    set denominator 0.0
    for {set k 0} {$k < $count} {incr k} {
        if {$k == $center} {
            continue
        }
        set w [lindex $wanted $k]
        if {$w <= 0} {
            fail "noise: the model without its sources is as noisy as the transistors at point $k"
        }
        set a [expr {([lindex $first 0] * [lindex $voltageGain $k] + [lindex $first 1] * [lindex $currentGain $k]) / $w - 1.0}]
        set b [expr {(([lindex $second 0] - [lindex $first 0]) * [lindex $voltageGain $k]
                      + ([lindex $second 1] - [lindex $first 1]) * [lindex $currentGain $k]) / $w}]
        set numerator [expr {$numerator + $a * $b}]
        set denominator [expr {$denominator + $b * $b}]
    }
    set t [expr {$denominator > 0 ? min(1.0, max(0.0, -$numerator / $denominator)) : 0.0}]
    set voltage2 [expr {[lindex $first 0] + $t * ([lindex $second 0] - [lindex $first 0])}]
    set current2 [expr {[lindex $first 1] + $t * ([lindex $second 1] - [lindex $first 1])}]
    dict create en [expr {sqrt(max(0.0, $voltage2))}] in [expr {sqrt(max(0.0, $current2))}]
}

proc knivel::model::nf_db {inoise} {
    variable boltzmann
    variable reference_temperature
    variable source_resistance
    if {![finite $inoise] || $inoise < 0} {
        fail "noise: input noise is not a non-negative number ($inoise)"
    }
    expr {10.0 * log10(1.0 + $inoise * $inoise / (4.0 * $boltzmann * $reference_temperature * $source_resistance))}
}

# GAIN AND INTERCEPT

# A matched load sees half the EMF of its source, hence the factor 2.
proc knivel::model::gain_db {emf output} {
    set source [cabs $emf]
    set load [cabs $output]
    if {$source == 0 || $load == 0} {
        fail "gain: zero source ($source V) or output ($load V)"
    }
    expr {20.0 * log10(2.0 * $load / $source)}
}

proc knivel::model::gain_error_db {model transistor} {
    foreach value [list $model $transistor] {
        if {![finite $value]} {
            fail "gain error: not a number: $value"
        }
    }
    expr {abs($model - $transistor)}
}

# gate voltage over the EMF
proc knivel::model::gate_ratio {parameters frequency emf rfin} {
    set current [cdiv $rfin [input_impedance $parameters $frequency]]
    set gate [cdiv $current [list 0.0 [expr {[omega $frequency] * [dict get $parameters cin]}]]]
    expr {[cabs $gate] / [cabs $emf]}
}

# gate amplitude A^2 = (4/3)|gm/a3| a tone, available power EMF^2/(8 Rs)
proc knivel::model::iip3_dbm {gm a3 ratio} {
    variable source_resistance
    if {![finite $a3] || $a3 == 0} {
        fail "iip3: no third-order term (a3 = $a3)"
    }
    if {![finite $gm] || $gm <= 0 || ![finite $ratio] || $ratio <= 0} {
        fail "iip3: gm and the gate ratio must be positive ($gm S, $ratio)"
    }
    set amplitude [expr {sqrt(4.0 / 3.0 * abs($gm / $a3))}]
    set emf [expr {$amplitude / $ratio}]
    expr {10.0 * log10($emf * $emf / (8.0 * $source_resistance) / 1e-3)}
}

# RUN FOLDERS

proc knivel::model::read_run {directory name columns} {
    knivel::measure::read_wrdata [file join $directory $name] $columns
}

proc knivel::model::at {data name frequency} {
    lindex [dict get $data $name] [index_at [dict get $data frequency] $frequency]
}

proc knivel::model::fit_transistor {directory center low high spanLow spanHigh} {
    set band [read_run $directory band.txt {
        frequency real v(emf) complex v(rfin) complex v(rfout) complex v(xdut.out) complex i(vsense) complex
    }]
    set gate [read_run $directory gate.txt {v-sweep real v(rfg) real v(src) real i(vcore) real}]

    # input
    set impedance {}
    foreach v [dict get $band v(rfin)] i [dict get $band i(vsense)] {
        lappend impedance [cdiv $v $i]
    }
    set parameters [input_fit [dict get $band frequency] $impedance $low $high]

    # transconductance about the trimmed bias
    set origin {}
    foreach sweep [dict get $gate v-sweep] g [dict get $gate v(rfg)] s [dict get $gate v(src)] {
        if {abs($sweep) < 1e-9} {
            set origin [expr {$g - $s}]
        }
    }
    if {$origin eq ""} {
        fail "[file join $directory gate.txt]: no point at the trimmed bias"
    }
    set vgs [lmap g [dict get $gate v(rfg)] s [dict get $gate v(src)] {expr {$g - $s - $origin}}]
    lassign [cubic_fit $vgs [dict get $gate i(vcore)]] current gm second third
    if {$gm <= 0} {
        fail "[file join $directory gate.txt]: core current falls with its gate voltage (gm = $gm S)"
    }
    dict set parameters gm $gm
    dict set parameters a3 $third

    # follower and tank
    set tank [cabs [at $band v(xdut.out) $center]]
    if {$tank == 0} {
        fail "[file join $directory band.txt]: no signal at the tank at $center Hz"
    }
    set follower [expr {[cabs [at $band v(rfout) $center]] / $tank}]
    dict set parameters af $follower
    set target [tank_target [dict get $band frequency] [dict get $band v(rfout)] \
        [dict get $band i(vsense)] $follower [dict get $parameters cin] $gm]
    dict merge $parameters [tank_fit [dict get $band frequency] $target $spanLow $spanHigh]
}

proc knivel::model::fit_noise {directory center} {
    set transistor [read_run $directory noise.txt {frequency real inoise_spectrum real}]
    set spectra {}
    foreach name {floor voltage current} {
        set data [read_run $directory noise_$name.txt {frequency real inoise_spectrum real}]
        if {[dict get $data frequency] ne [dict get $transistor frequency]} {
            fail "[file join $directory noise_$name.txt]: frequencies differ from noise.txt"
        }
        lappend spectra [dict get $data inoise_spectrum]
    }
    noise_fit [dict get $transistor inoise_spectrum] {*}$spectra \
        [index_at [dict get $transistor frequency] $center]
}

proc knivel::model::worst_gain_error {transistor model low high} {
    set worst {}
    foreach i [band [dict get $transistor frequency] $low $high] {
        set f [lindex [dict get $transistor frequency] $i]
        set difference [gain_error_db \
            [gain_db [at $model v(emf) $f] [at $model v(rfout) $f]] \
            [gain_db [lindex [dict get $transistor v(emf)] $i] [lindex [dict get $transistor v(rfout)] $i]]]
        if {$worst eq "" || $difference > $worst} {
            set worst $difference
        }
    }
    if {$worst eq ""} {
        fail "gain: no frequency point from $low to $high Hz"
    }
    return $worst
}

proc knivel::model::figures {directory parameters center low high spanLow spanHigh} {
    set band [read_run $directory band.txt {frequency real v(emf) complex v(rfout) complex}]
    set noise [read_run $directory noise.txt {frequency real inoise_spectrum real}]
    set modelBand [read_run $directory model_band.txt {frequency real v(emf) complex v(rfin) complex v(rfout) complex}]
    set modelSparams [read_run $directory model_sparams.txt {frequency real s_1_1 complex}]
    set modelNoise [read_run $directory model_noise.txt {frequency real inoise_spectrum real}]

    set transistorGain [gain_db [at $band v(emf) $center] [at $band v(rfout) $center]]
    set modelGain [gain_db [at $modelBand v(emf) $center] [at $modelBand v(rfout) $center]]
    set ratio [gate_ratio $parameters $center [at $modelBand v(emf) $center] [at $modelBand v(rfin) $center]]

    list \
        gain_error_db [gain_error_db $modelGain $transistorGain] \
        gain_db $modelGain \
        transistor_gain_db $transistorGain \
        band_gain_error_db [worst_gain_error $band $modelBand $low $high] \
        span_gain_error_db [worst_gain_error $band $modelBand $spanLow $spanHigh] \
        s11_max_db [knivel::measure::worst_s11_db [dict get $modelSparams frequency] [dict get $modelSparams s_1_1] $low $high] \
        nf_db [nf_db [at $modelNoise inoise_spectrum $center]] \
        transistor_nf_db [nf_db [at $noise inoise_spectrum $center]] \
        iip3_dbm [iip3_dbm [dict get $parameters gm] [dict get $parameters a3] $ratio] \
        model_rin_ohm [dict get $parameters rin] \
        model_lin_nh [expr {[dict get $parameters lin] * 1e9}] \
        model_cin_ff [expr {[dict get $parameters cin] * 1e15}] \
        model_gm_ms [expr {[dict get $parameters gm] * 1e3}] \
        model_a3_ma_per_v3 [expr {[dict get $parameters a3] * 1e3}] \
        model_af [dict get $parameters af] \
        model_rt_ohm [dict get $parameters rt] \
        model_lt_nh [expr {[dict get $parameters lt] * 1e9}] \
        model_ct_ff [expr {[dict get $parameters ct] * 1e15}] \
        model_en_nv [expr {[dict get $parameters en] * 1e9}] \
        model_in_pa [expr {[dict get $parameters in] * 1e12}] \
        model_idd_ma [expr {[dict get $parameters idd] * 1e3}]
}

package provide knivel::model 1.0
