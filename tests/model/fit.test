source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace import knivel::model::*

set band [frequencies 2.40e9 2.48e9 10e6]

proc series {frequency resistance inductance capacitance} {
    lmap f $frequency {
        set w [knivel::model::omega $f]
        list $resistance [expr {$w * $inductance - 1.0 / ($w * $capacitance)}]
    }
}

proc parallel {frequency resistance inductance capacitance {delay 0.0}} {
    lmap f $frequency {
        set w [knivel::model::omega $f]
        set z [knivel::model::cdiv {1.0 0.0} [list [expr {1.0 / $resistance}] [expr {$w * $capacitance - 1.0 / ($w * $inductance)}]]]
        knivel::model::cmul $z [cexp [expr {-$w * $delay}]]
    }
}

# LEAST SQUARES

test least-squares-line {a line through noisy points} -body {
    lassign [least_squares {{1.0 0.0 1.0} {1.0 1.0 2.9} {1.0 2.0 5.1} {1.0 3.0 7.0}}] intercept slope
    dict create intercept $intercept slope $slope
} -match within -result {intercept 0.97 1e-9 slope 2.02 1e-9}

test least-squares-singular {two equal columns fail} -body {
    least_squares {{1.0 1.0 1.0} {2.0 2.0 2.0} {3.0 3.0 3.1}}
} -returnCodes error -result {least squares: singular fit}

test least-squares-short {two rows for three coefficients fail} -body {
    least_squares {{1.0 0.0 0.0 1.0} {0.0 1.0 0.0 2.0}}
} -returnCodes error -result {least squares: 2 rows for 3 coefficients}

test least-squares-one {one coefficient} -body {
    least_squares {{1.0 2.0} {2.0 4.2}}
} -match near -result {2.08 1e-12}

test least-squares-zero {one coefficient with a zero column fails} -body {
    least_squares {{0.0 2.0} {0.0 4.2}}
} -returnCodes error -result {least squares: singular fit}

# INPUT

test input-series {a series RLC is recovered within 1%} -body {
    input_fit $band [series $band 57.0 0.8e-9 300e-15] 2.40e9 2.48e9
} -match within -result {rin 57.0 0.01 lin 0.8e-9 0.01 cin 300e-15 0.01}

# -0.05 nH adds 0.05e-9 w^2 to 1/C, so C becomes 368.4 fF for 370 fF.
test input-no-inductance {a gate with less inductance than none gives lin 0} -body {
    set fit [input_fit $band [series $band 57.0 -0.05e-9 370e-15] 2.40e9 2.48e9]
    list [dict get $fit lin] [within {rin 57.0 1e-9 cin 368.4e-15 1e-3} $fit]
} -result {0.0 1}

# A reactance that rises as w*L + 100/w asks for a negative capacitance.
test input-negative-capacitance {a negative fitted capacitance fails} -body {
    set impedance [lmap f $band {
        set w [knivel::model::omega $f]
        list 50.0 [expr {$w * 1e-9 + 1e12 / $w}]
    }]
    input_fit $band $impedance 2.40e9 2.48e9
} -returnCodes error -match glob -result {input: fitted capacitance is not positive (1/C = -* 1/F)}

test input-short {three points in the band fail} -body {
    set short {2.40e9 2.44e9 2.48e9}
    input_fit $short [series $short 57.0 0.8e-9 300e-15] 2.40e9 2.48e9
} -returnCodes error -result {input: 3 points from 2.40e9 to 2.48e9 Hz, a fit needs at least 4}

# The real part rises from 55 to 59 ohm across the band, so its mean is 57 ohm.
test input-mean-resistance {rin is the band mean of the real part} -body {
    set impedance [lmap f $band z [series $band 57.0 0.8e-9 300e-15] {
        list [expr {57.0 + 4.0 * ($f - 2.44e9) / 0.08e9}] [lindex $z 1]
    }]
    input_fit $band $impedance 2.40e9 2.48e9
} -match within -result {rin 57.0 1e-6 lin 0.8e-9 0.01 cin 300e-15 0.01}

# TANK

set span [frequencies 1.5e9 3.5e9 10e6]

test tank-parallel {a parallel RLC is recovered within 1%} -body {
    tank_fit $span [parallel $span 110.0 1.9e-9 2.15e-12] 1.5e9 3.5e9
} -match within -result {rt 110.0 0.01 lt 1.9e-9 0.01 ct 2.15e-12 0.01}

# The cascode adds a phase lag that a tank cannot hold, so the fit reads the magnitude alone.
test tank-excess-phase {a delayed tank is recovered within 1%} -body {
    tank_fit $span [parallel $span 110.0 1.9e-9 2.15e-12 30e-12] 1.5e9 3.5e9
} -match within -result {rt 110.0 0.01 lt 1.9e-9 0.01 ct 2.15e-12 0.01}

# 1/|Zt|^2 = 2e-4 - 5e-5 s^2 + 1e-4/s^2 with s = f/2.44 GHz asks for ct^2 < 0.
test tank-negative-capacitance {a negative fitted capacitance fails} -body {
    set impedance [lmap f $span {
        set s2 [expr {($f / 2.44e9) ** 2}]
        list [expr {1.0 / sqrt(2e-4 - 5e-5 * $s2 + 1e-4 / $s2)}] 0.0
    }]
    tank_fit $span $impedance 1.5e9 3.5e9
} -returnCodes error -match glob -result {tank: fitted capacitance is not positive (ct^2 w^2 term -*)}

test tank-negative-inductance {a negative fitted inductance fails} -body {
    set impedance [lmap f $span {
        set s2 [expr {($f / 2.44e9) ** 2}]
        list [expr {1.0 / sqrt(2e-4 + 1e-4 * $s2 - 5e-5 / $s2)}] 0.0
    }]
    tank_fit $span $impedance 1.5e9 3.5e9
} -returnCodes error -match glob -result {tank: fitted inductance is not positive (1/(lt w)^2 term -*)}

# 1/|Zt|^2 = -8.5e-4 + 1e-4 s^2 + 1.6e-3/s^2 stays positive over the span, which ends
# below its minimum at s = 2, but asks for 1/rt^2 = -8.5e-4 + 8e-4 < 0.
test tank-no-conductance {a fit with no positive conductance fails} -body {
    set middle [expr {sqrt(1.5e9 * 3.5e9)}]
    set impedance [lmap f $span {
        set s2 [expr {($f / $middle) ** 2}]
        list [expr {1.0 / sqrt(-8.5e-4 + 1e-4 * $s2 + 1.6e-3 / $s2)}] 0.0
    }]
    tank_fit $span $impedance 1.5e9 3.5e9
} -returnCodes error -match glob -result {tank: fitted conductance is not positive (1/rt^2 = -* S^2)}

test tank-short {five points fail} -body {
    set short [frequencies 2.40e9 2.48e9 20e6]
    tank_fit $short [parallel $short 110.0 1.9e-9 2.15e-12] 2.40e9 2.48e9
} -returnCodes error -result {tank: 5 points from 2.40e9 to 2.48e9 Hz, a fit needs at least 6}

# THIRD-ORDER TERM

set sweep [frequencies -60e-3 60e-3 5e-3]

test cubic-known {a known cubic is recovered within 1%} -body {
    set current [lmap x $sweep {expr {4e-3 + 26e-3 * $x + 0.1 * $x * $x - 58e-3 * $x * $x * $x}}]
    lassign [cubic_fit $sweep $current] offset linear quadratic cubic
    dict create offset $offset linear $linear quadratic $quadratic cubic $cubic
} -match within -result {offset 4e-3 0.01 linear 26e-3 0.01 quadratic 0.1 0.01 cubic -58e-3 0.01}

test cubic-sign {an expanding cubic keeps its sign} -body {
    set current [lmap x $sweep {expr {4e-3 + 26e-3 * $x + 58e-3 * $x * $x * $x}}]
    lindex [cubic_fit $sweep $current] 3
} -match near -result {58e-3 1e-6}

test cubic-short {seven points fail} -body {
    set short [lrange $sweep 9 15]
    cubic_fit $short [lmap x $short {expr {26e-3 * $x}}]
} -returnCodes error -result {cubic: 7 points, a fit needs at least 8}

test cubic-flat {a sweep at one voltage fails} -body {
    cubic_fit [lrepeat 10 0.0] [lrepeat 10 4e-3]
} -returnCodes error -result {cubic: every point at the same x}

# NOISE

proc fit_noise_of {directory {sources {0 1 2 3}}} {
    fit_noise $directory 00 $sources 2.44e9
}

test noise-known {known en, in and correlation are recovered within 0.1%} -body {
    fit_noise_of [write_noise_run [folder noise_known] 00 0.5e-9 3.4e-12 0.6 120.0]
} -match within -result {en 0.5e-9 1e-3 in 3.4e-12 1e-3 correlation 0.6 1e-3 correlation_phase 120.0 1e-3}

# The same two-port with the phase of its correlation negated, which a swapped sign of the
# imaginary part would confuse with the case above.
test noise-negative-phase {a correlation at -120 degrees is told from one at +120} -body {
    fit_noise_of [write_noise_run [folder noise_negative] 00 0.5e-9 3.4e-12 0.6 -120.0]
} -match within -result {en 0.5e-9 1e-3 in 3.4e-12 1e-3 correlation 0.6 1e-3 correlation_phase -120.0 1e-3}

test noise-strong {a correlation of 0.98 at 75 degrees within 0.1%} -body {
    fit_noise_of [write_noise_run [folder noise_strong] 00 1.3e-9 6.3e-12 0.98 75.0]
} -match within -result {en 1.3e-9 1e-3 in 6.3e-12 1e-3 correlation 0.98 1e-3 correlation_phase 75.0 1e-3}

test noise-no-voltage {a two-port without a noise voltage gives en under 1 pV} -body {
    set fit [fit_noise_of [write_noise_run [folder noise_no_voltage] 00 0.0 3.4e-12 0.0 0.0]]
    list [expr {[dict get $fit en] < 1e-12}] [within {in 3.4e-12 1e-3} $fit]
} -result {1 1}

# Noise that asks for |c| = 1.01 belongs to no two-port, so the correlation is held at its
# bound of 1, and the noise at every point stays within 0.05 dB of the noise that asked for it.
test noise-bound {a correlation above 1 is held at 1} -body {
    set directory [write_noise_run [folder noise_bound] 00 1.3e-9 6.3e-12 1.01 75.0]
    set fit [fit_noise_of $directory]
    set error [knivel::model::worst_noise_error [knivel::model::noise_points $directory 00 {0 1 2 3}] $fit 2.44e9]
    list [dict get $fit correlation] [expr {$error < 0.05}] [within {en 1.3e-9 0.05 in 6.3e-12 0.05} $fit]
} -result {1.0 1 1}

test noise-floor {a model floor above the transistor noise fails} -body {
    set directory [write_noise_run [folder noise_floor] 00 0.1e-9 0.1e-12 0.0 0.0]
    write_columns [file join $directory noise_00_0.txt] {frequency {2.40e9 2.44e9 2.48e9} inoise_spectrum {2.9e-10 2.9e-10 2.9e-10}}
    fit_noise_of $directory
} -returnCodes error -result {noise: the model without its sources is as noisy as the transistors at 2.4e+09 Hz, source 0}

test noise-frequencies {model noise at other frequencies fails} -body {
    set directory [write_noise_run [folder noise_frequencies] 00 0.5e-9 3.4e-12 0.6 120.0]
    write_columns [file join $directory unit_current_00_1.txt] {frequency {2.40e9 2.45e9 2.48e9} inoise_spectrum {1e-9 1e-9 1e-9}}
    fit_noise_of $directory
} -returnCodes error -match glob -result {*/unit_current_00_1.txt: frequencies differ from noise_00_1.txt}

test noise-missing {a missing model noise run fails} -body {
    set directory [write_noise_run [folder noise_missing] 00 0.5e-9 3.4e-12 0.6 120.0]
    file delete [file join $directory unit_voltage_00_2.txt]
    fit_noise_of $directory
} -returnCodes error -match glob -result {*/unit_voltage_00_2.txt: file not found}

test noise-three-sources {three sources fail} -body {
    fit_noise_of [write_noise_run [folder noise_three] 00 0.5e-9 3.4e-12 0.6 120.0 3.0e-10 {0 1 2}] {0 1 2}
} -returnCodes error -result {noise: 3 sources, a fit of en, in and their correlation needs at least 4}

test noise-model {the model's noise of the known case meets the transistors'} -body {
    set directory [write_noise_run [folder noise_model] 00 0.5e-9 3.4e-12 0.6 120.0]
    set points [knivel::model::noise_points $directory 00 {0 1 2 3}]
    knivel::model::worst_noise_error $points {en 0.5e-9 in 3.4e-12 correlation 0.6 correlation_phase 120.0} 2.44e9
} -match near -result {0.0 1e-6}

test noise-model-error {a noise current 10% high is seen in the worst noise error} -body {
    set directory [write_noise_run [folder noise_model_error] 00 0.0 3.4e-12 0.0 0.0 0.0]
    set points [knivel::model::noise_points $directory 00 {0 1 2 3}]
    knivel::model::worst_noise_error $points {en 0.0 in 3.74e-12 correlation 0.0 correlation_phase 0.0} 2.44e9
} -match near -result {0.827854 1e-5}

# RECORDED NOISE RUNS

# Mode 11 of the model bench at tt and at ff, 85 C, on the schematic, with the figures that
# the bench printed for them.
proc recorded {corner} {
    set directory [file join $::root tests cases model $corner]
    set points [knivel::model::noise_points $directory 11 {0 1 2 3}]
    set fit [knivel::model::noise_fit $points 2.44e9]
    dict set fit error [knivel::model::worst_noise_error $points $fit 2.44e9]
    return $fit
}

test noise-recorded-typical {the recorded tt run fits inside the physical noise} -body {
    recorded tt_027C_1v80
} -match within -result {
    en 6.70269e-9 1e-4 in 31.2126e-12 1e-4 correlation 0.997228 1e-5 correlation_phase 72.6687 1e-4 error 0.0576324 1e-3
}

# Its free fit asks for |c| = 1.013.
test noise-recorded-bound {the recorded ff, 85 C run holds the correlation at 1} -body {
    recorded ff_085C_1v98
} -match within -result {
    en 8.07843e-9 1e-4 in 37.6953e-12 1e-4 correlation 1.0 1e-12 correlation_phase 72.24 1e-4 error 0.220607 1e-3
}

test noise-recorded-garbled {a garbled recorded number fails} -body {
    set directory [folder recorded_garbled]
    foreach path [glob -directory [file join $::root tests cases model tt_027C_1v80] *.txt] {
        file copy $path $directory
    }
    replace_in_file [file join $directory unit_real_11_2.txt] "e-10 " "e-1.0 "
    knivel::model::noise_points $directory 11 {0 1 2 3}
} -returnCodes error -match glob -result {*/unit_real_11_2.txt line 2: not a number: *e-1.0}

# 4kT0Rs of input noise doubles the noise power: NF = 10 log10(2) dB.
test nf-known {NF of a noise equal to the source's} -body {
    nf_db [expr {sqrt(4.0 * 1.380649e-23 * 290.0 * 50.0)}]
} -match near -result {3.0103 1e-4}

test nf-three {three times the source's noise gives 6.02 dB} -body {
    nf_db [expr {sqrt(3.0 * 4.0 * 1.380649e-23 * 290.0 * 50.0)}]
} -match near -result {6.0206 1e-4}

# GAIN

test gain-error-high {a model 2.5 dB too high} -body {
    gain_error_db 12.5 10.0
} -match near -result {2.5 1e-12}

test gain-error-low {a model 2.5 dB too low} -body {
    gain_error_db 10.0 12.5
} -match near -result {2.5 1e-12}

test gain-error-garbled {a gain that is not a number fails} -body {
    gain_error_db 12.5 1.0.0
} -returnCodes error -result {gain error: not a number: 1.0.0}

test gain-matched {gain into a matched load is twice the output over the EMF} -body {
    gain_db {1.0 0.0} {0.0 -1.0}
} -match near -result {6.0206 1e-4}

# IIP3

# A^2 = (4/3)(26/58), A = 0.7731 V at the gate, EMF = A/1.78 and P = EMF^2/400 ohm.
test iip3-known {intercept from gm, a3 and the gate ratio} -body {
    iip3_dbm 26e-3 -58e-3 1.78
} -match near -result {-3.2642 1e-3}

test iip3-sign {an expanding a3 gives the same intercept} -body {
    iip3_dbm 26e-3 58e-3 1.78
} -match near -result {-3.2642 1e-3}

test iip3-no-cubic {no third-order term fails} -body {
    iip3_dbm 26e-3 0.0 1.78
} -returnCodes error -result {iip3: no third-order term (a3 = 0.0)}

# Zin = 50 - j65.23 ohm at 2.44 GHz with cin = 1 pF, so 0.5 V at RFIN gives 0.3968 V
# across cin.
test gate-ratio {gate voltage over the EMF from the input branch} -body {
    gate_ratio {rin 50.0 lin 0.0 cin 1e-12} 2.44e9 {1.0 0.0} {0.5 0.0}
} -match near -result {0.396826 1e-6}

finish
