package require Tcl 8.6
package require math::linearalgebra
package require math::complexnumbers
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval knivel::model {
    namespace export band index_at least_squares input_fit tank_fit cubic_fit step_fit noise_fit \
        noise_model tank_target gain_db gain_error_db nf_db input_impedance gate_ratio iip3_dbm \
        fit_gate fit_transistor fit_modes noise_points fit_noise worst_gain_error worst_noise_error figures

    variable boltzmann 1.380649e-23
    variable reference_temperature 290.0
    variable source_resistance 50.0

    # gain modes, GAIN1 GAIN0
    variable modes {00 01 10 11}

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

interp alias {} knivel::model::cmul {} ::math::complexnumbers::*
interp alias {} knivel::model::cabs {} ::math::complexnumbers::mod

proc knivel::model::cdiv {x y} {
    if {[cabs $y] == 0} {
        fail "division by a complex zero"
    }
    ::math::complexnumbers::/ $x $y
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

# rows of {u1 u2 ... y}, by singular value decomposition
proc knivel::model::least_squares {rows} {
    set size [expr {[llength [lindex $rows 0]] - 1}]
    if {$size < 1} {
        fail "least squares: no basis functions"
    }
    if {[llength $rows] < $size} {
        fail "least squares: [llength $rows] rows for $size coefficients"
    }
    set matrix {}
    set target {}
    foreach row $rows {
        if {[llength $row] != $size + 1} {
            fail "least squares: row of [llength $row] values, expected [expr {$size + 1}]"
        }
        lappend matrix [lrange $row 0 end-1]
        lappend target [lindex $row end]
    }

    # math::linearalgebra reads a one-column matrix as a vector, so a zero column goes beside
    # it, which the decomposition leaves out.
    if {$size == 1} {
        set matrix [lmap row $matrix {list [lindex $row 0] 0.0}]
        if {[tcl::mathfunc::max {*}[lindex [::math::linearalgebra::determineSVD $matrix] 1]] <= 0} {
            fail "least squares: singular fit"
        }
        return [lrange [::math::linearalgebra::leastSquaresSVD $matrix $target] 0 0]
    }
    set singular [lindex [::math::linearalgebra::determineSVD $matrix] 1]
    set largest [tcl::mathfunc::max {*}$singular]
    if {!($largest > 0) || [tcl::mathfunc::min {*}$singular] <= 1e-10 * $largest} {
        fail "least squares: singular fit"
    }
    ::math::linearalgebra::leastSquaresSVD $matrix $target
}

# y = a*w - b/w over the band. w is scaled to the band's upper edge, because in radians
# a second the two columns differ by twenty decades and the fit reads as singular.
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
        set ratio [cdiv $v [cmul [list $follower 0.0] $i]]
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

# x is scaled to its largest magnitude first, because volts cubed leave the fit badly
# conditioned.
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

# The model's noise voltage en sits in series at RFIN and its noise current in in shunt,
# with the correlation c = <in en*>/(in en). Its imaginary part is made by ddt, so it scales
# with w = f/fc. Less the model's floor, its input noise power at a point is then
#   a en^2 + b in^2 (1 + ci^2 (w^2 - 1)) + p en in cr + q en in ci
# where a, b, p and q come from the unit cases of the model's runs at that point. The
# unknowns are taken in units of the unit sources, x1 = (en/1 nV)^2 and x2 = (in/1 pA)^2,
# with x3 and x4 for en in cr and en in ci over 1 nV times 1 pA.

# wanted, a, b, p, q and w of a point
proc knivel::model::noise_terms {point fc} {
    foreach name {frequency target floor voltage current real imaginary} {
        if {![dict exists $point $name] || ![finite [dict get $point $name]]} {
            fail "noise: point without a number for $name"
        }
        set $name [dict get $point $name]
    }
    set where "at [format %.6g $frequency] Hz, source [dict get $point source]"
    set f2 [expr {$floor * $floor}]
    set wanted [expr {$target * $target - $f2}]
    if {$wanted <= 0} {
        fail "noise: the model without its sources is as noisy as the transistors $where"
    }
    set a [expr {$voltage * $voltage - $f2}]
    set b [expr {$current * $current - $f2}]
    if {$a <= 0 || $b <= 0} {
        fail "noise: a unit source adds no noise $where"
    }
    set w [expr {$frequency / $fc}]
    set p [expr {$real * $real - $f2 - $a - $b}]
    set q [expr {$imaginary * $imaginary - $f2 - $a - $b * $w * $w}]
    list $wanted $a $b $p $q $w
}

# sum of squared relative errors of the added noise
proc knivel::model::noise_residual {terms x} {
    lassign $x x1 x2 x3 x4
    set imaginary2 [expr {$x1 > 0 && $x2 > 0 ? $x4 * $x4 / ($x1 * $x2) : 0.0}]
    set sum 0.0
    foreach term $terms {
        lassign $term wanted a b p q w
        set added [expr {$a * $x1 + $b * (1.0 + $imaginary2 * ($w * $w - 1.0)) * $x2 + $p * $x3 + $q * $x4}]
        set sum [expr {$sum + ($added / $wanted - 1.0) ** 2}]
    }
    return $sum
}

# Interior solution by Gauss-Newton from the linear fit without the ci^2 term. That term
# is b (w^2 - 1) x4^2/x1, a few percent of the in^2 term, but the sources tell it apart
# from the cross terms only weakly, so it is fitted with the rest.
proc knivel::model::noise_free_fit {terms} {
    set x [least_squares [lmap term $terms {
        lassign $term wanted a b p q w
        list [expr {$a / $wanted}] [expr {$b / $wanted}] [expr {$p / $wanted}] [expr {$q / $wanted}] 1.0
    }]]
    for {set pass 0} {$pass < 20} {incr pass} {
        lassign $x x1 x2 x3 x4
        if {$x1 <= 0} {
            return $x
        }
        set rows {}
        foreach term $terms {
            lassign $term wanted a b p q w
            set bend [expr {$b * ($w * $w - 1.0)}]
            set added [expr {$a * $x1 + $b * $x2 + $bend * $x4 * $x4 / $x1 + $p * $x3 + $q * $x4}]
            lappend rows [list [expr {($a - $bend * $x4 * $x4 / ($x1 * $x1)) / $wanted}] [expr {$b / $wanted}] \
                [expr {$p / $wanted}] [expr {($q + 2.0 * $bend * $x4 / $x1) / $wanted}] [expr {1.0 - $added / $wanted}]]
        }
        set step [least_squares $rows]
        set x [lmap value $x change $step {expr {$value + $change}}]
        set size [tcl::mathfunc::max {*}[lmap value $x {expr {abs($value)}}]]
        if {[tcl::mathfunc::max {*}[lmap change $step {expr {abs($change)}}]] <= 1e-12 * $size} {
            return $x
        }
    }
    fail "noise: the fit of en, in and their correlation did not settle in 20 passes"
}

proc knivel::model::noise_physical {x} {
    lassign $x x1 x2 x3 x4
    expr {$x1 > 0 && $x2 > 0 && $x3 * $x3 + $x4 * $x4 <= $x1 * $x2}
}

# One source alone, en or in, with no correlation.
proc knivel::model::noise_single_fit {terms column} {
    set rows [lmap term $terms {
        set wanted [lindex $term 0]
        list [expr {[lindex $term $column] / $wanted}] 1.0
    }]
    set value [lindex [least_squares $rows] 0]
    set x {0.0 0.0 0.0 0.0}
    lset x [expr {$column - 1}] [expr {max(0.0, $value)}]
    return $x
}

# Full correlation, |c| = 1. With en = r cos(theta) and in = r sin(theta) in unit sources, the
# added noise is r^2 h(theta, phase), so r^2 follows in closed form and theta and phase are
# searched on a grid refined three times, theta kept inside 0 to 90 degrees.
proc knivel::model::noise_correlated_fit {terms} {
    set best {}
    set thetaStep 3.0
    set phaseStep 5.0
    set thetas {}
    for {set i 1} {$i < 30} {incr i} {
        lappend thetas [expr {$i * $thetaStep}]
    }
    set phases {}
    for {set i -36} {$i < 36} {incr i} {
        lappend phases [expr {$i * $phaseStep}]
    }
    for {set refinement 0} {$refinement < 4} {incr refinement} {
        foreach theta $thetas {
            foreach phase $phases {
                set trial [noise_correlated_trial $terms $theta $phase]
                if {$trial ne "" && ($best eq "" || [lindex $trial 0] < [lindex $best 0])} {
                    set best $trial
                }
            }
        }
        if {$best eq ""} {
            return {}
        }
        lassign $best residual theta phase
        set thetaStep [expr {$thetaStep / 5.0}]
        set phaseStep [expr {$phaseStep / 5.0}]
        set thetas {}
        set phases {}
        for {set i -5} {$i <= 5} {incr i} {
            set candidate [expr {$theta + $i * $thetaStep}]
            if {$candidate > 0 && $candidate < 90} {
                lappend thetas $candidate
            }
            lappend phases [expr {$phase + $i * $phaseStep}]
        }
    }
    lassign $best residual theta phase radius2
    set radians [expr {acos(-1.0) / 180.0}]
    set u [expr {sqrt($radius2) * cos($theta * $radians)}]
    set v [expr {sqrt($radius2) * sin($theta * $radians)}]
    list [expr {$u * $u}] [expr {$v * $v}] [expr {$u * $v * cos($phase * $radians)}] [expr {$u * $v * sin($phase * $radians)}]
}

# residual, theta, phase and r^2 of one grid point, or nothing where it adds no noise
proc knivel::model::noise_correlated_trial {terms theta phase} {
    set radians [expr {acos(-1.0) / 180.0}]
    set cosine [expr {cos($theta * $radians)}]
    set sine [expr {sin($theta * $radians)}]
    set real [expr {cos($phase * $radians)}]
    set imaginary [expr {sin($phase * $radians)}]
    set sum 0.0
    set sum2 0.0
    foreach term $terms {
        lassign $term wanted a b p q w
        set h [expr {($a * $cosine * $cosine + $b * ($real * $real + $w * $w * $imaginary * $imaginary) * $sine * $sine
                      + ($p * $real + $q * $imaginary) * $cosine * $sine) / $wanted}]
        set sum [expr {$sum + $h}]
        set sum2 [expr {$sum2 + $h * $h}]
    }
    if {$sum <= 0} {
        return {}
    }
    list [expr {[llength $terms] - $sum * $sum / $sum2}] $theta $phase [expr {$sum / $sum2}]
}

# Fits en, in and c to the points of one gain mode. Where the free fit is not physical, the
# answer lies on the edge of the physical noise, so the best of en = 0, in = 0 and |c| = 1
# is taken.
proc knivel::model::noise_fit {points fc} {
    set sources [lsort -unique [lmap point $points {dict get $point source}]]
    if {[llength $sources] < 4} {
        fail "noise: [llength $sources] sources, a fit of en, in and their correlation needs at least 4"
    }
    set terms [lmap point $points {noise_terms $point $fc}]
    set x [noise_free_fit $terms]
    if {[noise_physical $x]} {
        return [noise_parameters $x]
    }
    set best {}
    set candidates [list [noise_single_fit $terms 1] [noise_single_fit $terms 2]]
    set correlated [noise_correlated_fit $terms]
    if {$correlated ne ""} {
        lappend candidates $correlated
    }
    foreach candidate $candidates {
        set residual [noise_residual $terms $candidate]
        if {$best eq "" || $residual < [lindex $best 0]} {
            set best [list $residual $candidate]
        }
    }
    set parameters [noise_parameters [lindex $best 1]]
    if {[lindex $best 1] eq $correlated} {
        dict set parameters correlation 1.0
    }
    return $parameters
}

# en, in, |c| and its phase in degrees from x1 to x4
proc knivel::model::noise_parameters {x} {
    variable unit_voltage
    variable unit_current
    lassign $x x1 x2 x3 x4
    set magnitude [expr {$x1 > 0 && $x2 > 0 ? min(1.0, hypot($x3, $x4) / sqrt($x1 * $x2)) : 0.0}]
    set phase [expr {$magnitude > 0 ? atan2($x4, $x3) * 180.0 / acos(-1.0) : 0.0}]
    dict create en [expr {$unit_voltage * sqrt(max(0.0, $x1))}] in [expr {$unit_current * sqrt(max(0.0, $x2))}] \
        correlation $magnitude correlation_phase $phase
}

# the model's input noise at each point for a parameter set
proc knivel::model::noise_model {points noise fc} {
    variable unit_voltage
    variable unit_current
    set en [expr {[dict get $noise en] / $unit_voltage}]
    set in [expr {[dict get $noise in] / $unit_current}]
    set radians [expr {acos(-1.0) / 180.0}]
    set real [expr {[dict get $noise correlation] * cos([dict get $noise correlation_phase] * $radians)}]
    set imaginary [expr {[dict get $noise correlation] * sin([dict get $noise correlation_phase] * $radians)}]
    lmap point $points {
        lassign [noise_terms $point $fc] wanted a b p q w
        set floor [dict get $point floor]
        expr {sqrt($floor * $floor + $a * $en * $en + $b * $in * $in * (1.0 + $imaginary * $imaginary * ($w * $w - 1.0))
                   + ($p * $real + $q * $imaginary) * $en * $in)}
    }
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

# parameter and figure names of mode 00 carry no suffix
proc knivel::model::suffix {mode} {
    expr {$mode eq "00" ? "" : "_$mode"}
}

# transconductance and third-order term about the trimmed bias
proc knivel::model::fit_gate {directory} {
    set gate [read_run $directory gate.txt {v-sweep real v(rfg) real v(src) real i(vcore) real}]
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
    dict create gm $gm a3 $third
}

# input, follower and tank of one band run
proc knivel::model::fit_band {directory name gm center low high spanLow spanHigh} {
    set band [read_run $directory $name {
        frequency real v(emf) complex v(rfin) complex v(rfout) complex v(xdut.out) complex i(vsense) complex
    }]
    set impedance [lmap v [dict get $band v(rfin)] i [dict get $band i(vsense)] {cdiv $v $i}]
    set parameters [input_fit [dict get $band frequency] $impedance $low $high]

    set tank [cabs [at $band v(xdut.out) $center]]
    if {$tank == 0} {
        fail "[file join $directory $name]: no signal at the tank at $center Hz"
    }
    set follower [expr {[cabs [at $band v(rfout) $center]] / $tank}]
    dict set parameters af $follower
    set target [tank_target [dict get $band frequency] [dict get $band v(rfout)] \
        [dict get $band i(vsense)] $follower [dict get $parameters cin] $gm]
    dict merge $parameters [tank_fit [dict get $band frequency] $target $spanLow $spanHigh]
}

proc knivel::model::fit_transistor {directory center low high spanLow spanHigh {name band.txt}} {
    set gate [fit_gate $directory]
    dict merge [fit_band $directory $name [dict get $gate gm] $center $low $high $spanLow $spanHigh] $gate
}

# A stepped mode's tank fit holds its share of the drain current in its scale, since |Zt|
# scaled by s is a tank of s rt, s lt and ct/s. The coil is the same in every mode, so s is
# the ratio of the fitted inductances, and the follower is mode 00's.
proc knivel::model::step_fit {full stepped} {
    foreach name {lt af} {
        if {![finite [dict get $full $name]] || [dict get $full $name] <= 0} {
            fail "step: mode 00 has no positive $name"
        }
    }
    set scale [expr {[dict get $stepped lt] / [dict get $full lt]}]
    set share [expr {$scale * [dict get $stepped af] / [dict get $full af]}]
    if {!($share > 0) || $share > 1} {
        fail "step: share of the drain current is [format %.6g $share], outside 0 to 1"
    }
    dict create rin [dict get $stepped rin] lin [dict get $stepped lin] cin [dict get $stepped cin] \
        share $share rt [expr {[dict get $stepped rt] / $scale}] ct [expr {[dict get $stepped ct] * $scale}]
}

# every parameter but noise and supply, each stepped mode's under its suffix
proc knivel::model::fit_modes {directory center low high spanLow spanHigh} {
    variable modes
    set full [fit_transistor $directory $center $low $high $spanLow $spanHigh band_00.txt]
    set parameters $full
    foreach mode [lrange $modes 1 end] {
        set stepped [fit_band $directory band_$mode.txt [dict get $full gm] $center $low $high $spanLow $spanHigh]
        dict for {name value} [step_fit $full $stepped] {
            dict set parameters $name[suffix $mode] $value
        }
    }
    return $parameters
}

# The transistors' input noise at each source with the model's unit cases at the same points.
proc knivel::model::noise_points {directory mode sources} {
    set points {}
    foreach source $sources {
        set name noise_${mode}_$source.txt
        set transistor [read_run $directory $name {frequency real inoise_spectrum real}]
        set spectra {}
        foreach case {floor voltage current real imaginary} {
            set unit unit_${case}_${mode}_$source.txt
            set data [read_run $directory $unit {frequency real inoise_spectrum real}]
            if {[dict get $data frequency] ne [dict get $transistor frequency]} {
                fail "[file join $directory $unit]: frequencies differ from $name"
            }
            dict set spectra $case [dict get $data inoise_spectrum]
        }
        foreach frequency [dict get $transistor frequency] target [dict get $transistor inoise_spectrum] \
            floor [dict get $spectra floor] voltage [dict get $spectra voltage] current [dict get $spectra current] \
            real [dict get $spectra real] imaginary [dict get $spectra imaginary] {
            lappend points [dict create source $source frequency $frequency target $target floor $floor \
                voltage $voltage current $current real $real imaginary $imaginary]
        }
    }
    return $points
}

proc knivel::model::fit_noise {directory mode sources fc} {
    noise_fit [noise_points $directory $mode $sources] $fc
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

# worst ratio of the model's input noise power to the transistors' over every point, in dB
proc knivel::model::worst_noise_error {points noise fc} {
    set worst {}
    foreach point $points model [noise_model $points $noise $fc] {
        set difference [expr {abs(20.0 * log10($model / [dict get $point target]))}]
        if {$worst eq "" || $difference > $worst} {
            set worst $difference
        }
    }
    if {$worst eq ""} {
        fail "noise: no point to compare"
    }
    return $worst
}

# Figures of one mode, under its suffix. The first source is the nominal one, the 50-ohm
# source through the board.
proc knivel::model::mode_figures {directory parameters mode center low high spanLow spanHigh sources fc} {
    set tail [suffix $mode]
    set band [read_run $directory band_$mode.txt {frequency real v(emf) complex v(rfout) complex}]
    set noise [read_run $directory noise_${mode}_[lindex $sources 0].txt {frequency real inoise_spectrum real}]
    set modelBand [read_run $directory model_band_$mode.txt {frequency real v(emf) complex v(rfin) complex v(rfout) complex}]
    set modelSparams [read_run $directory model_sparams_$mode.txt {frequency real s_1_1 complex}]
    set modelNoise [read_run $directory model_noise_$mode.txt {frequency real inoise_spectrum real}]

    set transistorGain [gain_db [at $band v(emf) $center] [at $band v(rfout) $center]]
    set modelGain [gain_db [at $modelBand v(emf) $center] [at $modelBand v(rfout) $center]]
    set noiseParameters [dict create]
    foreach name {en in correlation correlation_phase} {
        dict set noiseParameters $name [dict get $parameters $name$tail]
    }

    set figures [list \
        gain_error_db [gain_error_db $modelGain $transistorGain] \
        gain_db $modelGain \
        transistor_gain_db $transistorGain \
        band_gain_error_db [worst_gain_error $band $modelBand $low $high] \
        span_gain_error_db [worst_gain_error $band $modelBand $spanLow $spanHigh] \
        s11_max_db [knivel::measure::worst_s11_db [dict get $modelSparams frequency] [dict get $modelSparams s_1_1] $low $high] \
        nf_db [nf_db [at $modelNoise inoise_spectrum $center]] \
        transistor_nf_db [nf_db [at $noise inoise_spectrum $center]] \
        noise_error_db [worst_noise_error [noise_points $directory $mode $sources] $noiseParameters $fc] \
        model_rin_ohm [dict get $parameters rin$tail] \
        model_lin_nh [expr {[dict get $parameters lin$tail] * 1e9}] \
        model_cin_ff [expr {[dict get $parameters cin$tail] * 1e15}]]
    if {$mode ne "00"} {
        lappend figures model_share [dict get $parameters share$tail]
    }
    lappend figures \
        model_rt_ohm [dict get $parameters rt$tail] \
        model_ct_ff [expr {[dict get $parameters ct$tail] * 1e15}] \
        model_en_nv [expr {[dict get $parameters en$tail] * 1e9}] \
        model_in_pa [expr {[dict get $parameters in$tail] * 1e12}] \
        model_correlation [dict get $parameters correlation$tail] \
        model_correlation_phase_deg [dict get $parameters correlation_phase$tail]
    set result {}
    foreach {name value} $figures {
        lappend result $name$tail $value
    }
    return $result
}

# Every figure of every mode, mode 00 first with the figures that the modes share.
proc knivel::model::figures {directory parameters center low high spanLow spanHigh sources fc} {
    variable modes
    set figures [mode_figures $directory $parameters 00 $center $low $high $spanLow $spanHigh $sources $fc]
    set modelBand [read_run $directory model_band_00.txt {frequency real v(emf) complex v(rfin) complex v(rfout) complex}]
    set ratio [gate_ratio $parameters $center [at $modelBand v(emf) $center] [at $modelBand v(rfin) $center]]
    lappend figures \
        iip3_dbm [iip3_dbm [dict get $parameters gm] [dict get $parameters a3] $ratio] \
        model_gm_ms [expr {[dict get $parameters gm] * 1e3}] \
        model_a3_ma_per_v3 [expr {[dict get $parameters a3] * 1e3}] \
        model_af [dict get $parameters af] \
        model_lt_nh [expr {[dict get $parameters lt] * 1e9}] \
        model_idd_ma [expr {[dict get $parameters idd] * 1e3}]
    set fullGain [dict get $figures gain_db]
    set fullTransistor [dict get $figures transistor_gain_db]
    foreach mode [lrange $modes 1 end] {
        set stepped [mode_figures $directory $parameters $mode $center $low $high $spanLow $spanHigh $sources $fc]
        lappend figures \
            gain_step_db_$mode [expr {$fullGain - [dict get $stepped gain_db_$mode]}] \
            transistor_gain_step_db_$mode [expr {$fullTransistor - [dict get $stepped transistor_gain_db_$mode]}]
        lappend figures {*}$stepped
    }
    return $figures
}

package provide knivel::model 1.0
