source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace import knivel::model::*

proc fit {directory} {
    fit_transistor $directory 2.44e9 2.40e9 2.48e9 1.5e9 3.5e9
}

# TRANSISTOR RUN

test run-known {every parameter of a known circuit within 1%} -body {
    fit [write_transistor_run [folder known]]
} -match within -result {
    rin 57.0 0.01 lin 0.8e-9 0.01 cin 300e-15 0.01 gm 26e-3 0.01 a3 -58e-3 0.01
    af 0.78 0.01 rt 110.0 0.01 lt 1.9e-9 0.01 ct 2.15e-12 0.01
}

test run-detuned {a tank at 1.4 GHz within 1%} -body {
    fit [write_transistor_run [folder detuned] ct 6.8e-12 rt 90.0]
} -match within -result {rt 90.0 0.01 lt 1.9e-9 0.01 ct 6.8e-12 0.01}

test run-missing-gate {a run without gate.txt fails} -body {
    set directory [write_transistor_run [folder missing_gate]]
    file delete [file join $directory gate.txt]
    fit $directory
} -returnCodes error -match glob -result {*/missing_gate/gate.txt: file not found}

test run-garbled {a garbled number in band.txt fails} -body {
    set directory [write_transistor_run [folder garbled]]
    replace_in_file [file join $directory band.txt] " 2.4400000000e+09" " 2.44000.0000e+09"
    fit $directory
} -returnCodes error -match glob -result {*/band.txt line 96: not a number: 2.44000.0000e+09}

test run-short-band {a band of three points fails} -body {
    fit [write_transistor_run [folder short_band] start 2.40e9 stop 2.48e9 step 40e6]
} -returnCodes error -result {input: 3 points from 2.40e9 to 2.48e9 Hz, a fit needs at least 4}

test run-short-gate {a gate sweep of seven points fails} -body {
    fit [write_transistor_run [folder short_gate] gate_span 15e-3]
} -returnCodes error -result {cubic: 7 points, a fit needs at least 8}

test run-no-bias-point {a gate sweep that misses the trimmed bias fails} -body {
    fit [write_transistor_run [folder no_bias] gate_step 7e-3 gate_span 59.5e-3]
} -returnCodes error -match glob -result {*/gate.txt: no point at the trimmed bias}

test run-falling-current {a current that falls with the gate fails} -body {
    fit [write_transistor_run [folder falling] gm -26e-3]
} -returnCodes error -match glob -result {*/gate.txt: core current falls with its gate voltage (gm = -0.026* S)}

# GAIN MODES

# A stepped mode's tank of half the share holds half rt and half lt and twice ct.
test step-known {share, tank resistance and capacitance of a stepped mode} -body {
    step_fit {lt 2e-9 af 0.8} {rin 50.0 lin 0.0 cin 1e-12 lt 1e-9 af 0.8 rt 60.0 ct 4e-12}
} -match within -result {share 0.5 1e-12 rt 120.0 1e-12 ct 2e-12 1e-12 rin 50.0 1e-12 cin 1e-12 1e-12}

test step-follower {a follower 5% higher in a stepped mode goes into its share} -body {
    dict get [step_fit {lt 2e-9 af 0.8} {rin 50.0 lin 0.0 cin 1e-12 lt 1e-9 af 0.84 rt 60.0 ct 4e-12}] share
} -match near -result {0.525 1e-12}

test step-above-one {a share above 1 fails} -body {
    step_fit {lt 2e-9 af 0.8} {rin 50.0 lin 0.0 cin 1e-12 lt 3e-9 af 0.8 rt 60.0 ct 4e-12}
} -returnCodes error -result {step: share of the drain current is 1.5, outside 0 to 1}

# Four bands of the same circuit with 1, 1/2, 1/4 and 1/8 of the drain current at the tank
# and a tank capacitance that falls with the islands that conduct.
proc write_mode_runs {directory} {
    write_transistor_run $directory band band_00.txt
    write_transistor_run $directory band band_01.txt share 0.5 ct 2.10e-12
    write_transistor_run $directory band band_10.txt share 0.25 ct 2.05e-12 rt 115.0
    write_transistor_run $directory band band_11.txt share 0.125 ct 2.0e-12
}

test modes-known {every mode of a known circuit within 1%} -body {
    set directory [folder modes]
    write_mode_runs $directory
    fit_modes $directory 2.44e9 2.40e9 2.48e9 1.5e9 3.5e9
} -match within -result {
    rin 57.0 0.01 cin 300e-15 0.01 gm 26e-3 0.01 af 0.78 0.01 rt 110.0 0.01 lt 1.9e-9 0.01 ct 2.15e-12 0.01
    share_01 0.5 0.01 ct_01 2.10e-12 0.01 rt_01 110.0 0.01 rin_01 57.0 0.01 cin_01 300e-15 0.01
    share_10 0.25 0.01 ct_10 2.05e-12 0.01 rt_10 115.0 0.01
    share_11 0.125 0.01 ct_11 2.0e-12 0.01 rt_11 110.0 0.01
}

test modes-missing {a missing band of one mode fails} -body {
    set directory [folder modes_missing]
    write_mode_runs $directory
    file delete [file join $directory band_10.txt]
    fit_modes $directory 2.44e9 2.40e9 2.48e9 1.5e9 3.5e9
} -returnCodes error -match glob -result {*/band_10.txt: file not found}

# FIGURES

# The transistors are a one-pole response 1/(1 + j f/4 GHz) from the EMF to RFOUT in mode
# 00, so their gain at 2.44 GHz is 20 log10(2/sqrt(1 + 0.61^2)) = 4.6467 dB, and 1/2, 1/4
# and 1/8 of it in the stepped modes. The model is the same response times a factor of its
# mode. Its input gives the known answers of fit.test. Noise is written by write_noise_run
# for the parameters below, except at the nominal source, where the transistors have three
# times the source's noise.
proc write_figures_run {directory factors} {
    if {[llength $factors] == 1} {
        set factors [lrepeat 4 $factors]
    }
    set frequency [frequencies 1.5e9 3.5e9 10e6]
    set emf [lrepeat [llength $frequency] {1.0 0.0}]
    set pole [lmap f $frequency {knivel::model::cdiv {1.0 0.0} [list 1.0 [expr {$f / 4e9}]]}]
    set source [expr {sqrt(4.0 * 1.380649e-23 * 290.0 * 50.0)}]
    set spectrum {2.40e9 2.44e9 2.48e9}
    set band [frequencies 2.40e9 2.48e9 10e6]
    set s11 [lrepeat [llength $band] {0.1 0.0}]
    lset s11 6 {0.0 -0.2}

    foreach mode {00 01 10 11} step {1.0 0.5 0.25 0.125} factor $factors {
        set transistor [lmap value $pole {cscale $step $value}]
        write_columns [file join $directory band_$mode.txt] [list frequency $frequency v(emf) $emf v(rfout) $transistor]
        write_columns [file join $directory model_band_$mode.txt] [list frequency $frequency v(emf) $emf \
            v(rfin) [lrepeat [llength $frequency] {0.5 0.0}] v(rfout) [lmap value $transistor {cscale $factor $value}]]
        write_columns [file join $directory model_sparams_$mode.txt] [list frequency $band s_1_1 $s11]
        write_noise_run $directory $mode 0.5e-9 3e-12 0.0 0.0 0.0
        write_columns [file join $directory noise_${mode}_0.txt] [list frequency $spectrum \
            inoise_spectrum [lrepeat 3 [expr {sqrt(3.0) * $source}]]]
        write_columns [file join $directory model_noise_$mode.txt] [list frequency $spectrum \
            inoise_spectrum [list 1e-9 $source 1e-9]]
    }
    return $directory
}

set parameters {
    rin 50.0 lin 0.0 cin 1e-12 gm 26e-3 a3 -58e-3 af 0.8 rt 100.0 lt 2e-9 ct 2e-12
    en 0.5e-9 in 3e-12 correlation 0.0 correlation_phase 0.0 idd 6e-3
}
foreach mode {01 10 11} share {0.5 0.25 0.125} {
    dict set parameters rin_$mode 50.0
    dict set parameters lin_$mode 0.0
    dict set parameters cin_$mode 1e-12
    dict set parameters share_$mode $share
    dict set parameters rt_$mode 100.0
    dict set parameters ct_$mode 2e-12
    dict set parameters en_$mode 0.5e-9
    dict set parameters in_$mode 3e-12
    dict set parameters correlation_$mode 0.0
    dict set parameters correlation_phase_$mode 0.0
}

proc figures_of {directory} {
    figures $directory $::parameters 2.44e9 2.40e9 2.48e9 1.5e9 3.5e9 {0 1 2 3} 2.44e9
}

test figures-double {a model at twice the transistor gain is 6.02 dB off} -body {
    figures_of [write_figures_run [folder double] 2.0]
} -match within -result {
    gain_error_db 6.0206 1e-4 gain_db 10.6673 1e-4 transistor_gain_db 4.6467 1e-4
    band_gain_error_db 6.0206 1e-4 span_gain_error_db 6.0206 1e-4
    gain_error_db_01 6.0206 1e-4 gain_db_01 4.6467 1e-4 transistor_gain_db_01 -1.3739 1e-3
    gain_step_db_11 18.0618 1e-4 transistor_gain_step_db_11 18.0618 1e-4
}

test figures-half {a model at half the transistor gain is 6.02 dB off} -body {
    figures_of [write_figures_run [folder half] 0.5]
} -match within -result {
    gain_error_db 6.0206 1e-4 gain_db -1.3739 1e-3 transistor_gain_db 4.6467 1e-4
}

test figures-same {a model equal to the transistors is 0 dB off} -body {
    dict get [figures_of [write_figures_run [folder same] 1.0]] gain_error_db
} -match near -result {0.0 1e-12}

# Mode 10 twice and mode 11 half the transistors' gain, the others equal, so that each
# stepped figure reads its own mode.
test figures-steps {gain errors and steps of each mode} -body {
    figures_of [write_figures_run [folder steps] {1.0 1.0 2.0 0.5}]
} -match within -result {
    gain_error_db_10 6.0206 1e-4 gain_error_db_11 6.0206 1e-4 band_gain_error_db_10 6.0206 1e-4
    gain_step_db_01 6.0206 1e-4 gain_step_db_10 6.0206 1e-4 gain_step_db_11 24.0824 1e-4
    transistor_gain_step_db_10 12.0412 1e-4 model_share_01 0.5 1e-12 model_share_11 0.125 1e-12
}

test figures-steps-equal {mode 01 equal to the transistors is 0 dB off} -body {
    set figures [figures_of [write_figures_run [folder steps_equal] {1.0 1.0 2.0 0.5}]]
    list [dict get $figures gain_error_db_01] [dict get $figures span_gain_error_db_01]
} -result {0.0 0.0}

# S11 is 0.1 but 0.2 at 2.46 GHz. The model's noise equals the source's at 2.44 GHz, the
# transistors' three times that. The intercept follows from the gate ratio 0.3968 of
# fit.test: A^2 = (4/3)(26/58), EMF = A/0.3968, P = EMF^2/400 ohm. At the nominal source the
# model's 0.5 nV and 3 pA behind 50 + j154.72 ohm give 0.6985 nV at 2.40 GHz, 6.9226 dB below
# the transistors, and the other sources meet them.
test figures-others {S11, NF, intercept and parameters} -body {
    figures_of [write_figures_run [folder others] 2.0]
} -match within -result {
    s11_max_db -13.9794 1e-4 nf_db 3.0103 1e-4 transistor_nf_db 6.0206 1e-4 iip3_dbm 9.7722 1e-4
    model_cin_ff 1000.0 1e-9 model_gm_ms 26.0 1e-9 model_a3_ma_per_v3 -58.0 1e-9
    model_lt_nh 2.0 1e-9 model_ct_ff 2000.0 1e-9 model_en_nv 0.5 1e-9 model_in_pa 3.0 1e-9 model_idd_ma 6.0 1e-9
    noise_error_db 6.9226 1e-4 noise_error_db_11 6.9226 1e-4
}

test figures-missing {a run without the model's S-parameters fails} -body {
    set directory [write_figures_run [folder no_sparams] 2.0]
    file delete [file join $directory model_sparams_00.txt]
    figures_of $directory
} -returnCodes error -match glob -result {*/model_sparams_00.txt: file not found}

test figures-missing-mode {a run without one stepped mode's band fails} -body {
    set directory [write_figures_run [folder no_band] 2.0]
    file delete [file join $directory model_band_11.txt]
    figures_of $directory
} -returnCodes error -match glob -result {*/model_band_11.txt: file not found}

test figures-nan {a nan in the model's noise fails} -body {
    set directory [write_figures_run [folder nan] 2.0]
    replace_in_file [file join $directory model_noise_00.txt] " 1.0000000000e-09" " nan"
    figures_of $directory
} -returnCodes error -match glob -result {*/model_noise_00.txt line 2: not a number: nan}

finish
