source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace import knivel::measure::*

# READING

test read-real {real columns by name, whatever their case} -body {
    set data [read_wrdata [case read real.txt] {time real v(src_emf) real V(RFOUT) real}]
    list [dict get $data v(src_emf)] [dict get $data V(RFOUT)]
} -result {{1.00000000e-02 2.00000000e-02 3.00000000e-02} {-2.50000000e-01 -1.25000000e-01 0.00000000e+00}}

test read-complex {complex vectors take two columns, real ones one} -body {
    set data [read_wrdata [case read complex.txt] {frequency real s_1_1 complex mag(s_2_1) real s_2_2 complex}]
    list [dict get $data s_1_1] [dict get $data mag(s_2_1)] [dict get $data s_2_2]
} -result {{{1.00000000e-01 -2.00000000e-01} {6.00000000e-01 -7.00000000e-01}} {3.00000000e+00 8.00000000e+00} {{4.00000000e-01 5.00000000e-01} {9.00000000e-01 1.00000000e+00}}}

test read-bare-node {a node voltage written by its bare name} -body {
    dict get [read_wrdata [case read bare.txt] {time real v(rfout) real}] v(rfout)
} -result {-2.50000000e-01 -1.25000000e-01}

test read-missing {a missing file fails} -body {
    read_wrdata [case read absent.txt] {time real}
} -returnCodes error -match glob -result {*/read/absent.txt: file not found}

test read-empty {an empty file fails} -body {
    read_wrdata [case read empty.txt] {time real}
} -returnCodes error -match glob -result {*/empty.txt: file is empty}

test read-blank {a file of blank lines fails} -body {
    read_wrdata [case read blank.txt] {time real}
} -returnCodes error -match glob -result {*/blank.txt: file is empty}

test read-header-only {a header without rows fails} -body {
    read_wrdata [case read header_only.txt] {time real v(rfout) real}
} -returnCodes error -match glob -result {*/header_only.txt: no data rows}

test read-no-header {numbers in the first line fail} -body {
    read_wrdata [case read no_header.txt] {time real v(rfout) real}
} -returnCodes error -match glob -result {*/no_header.txt: first line holds numbers, not vector names (set wr_vecnames before wrdata)}

test read-missing-name {a header without the vector fails} -body {
    read_wrdata [case read real.txt] {time real v(src_emf) real v(rfin) real}
} -returnCodes error -match glob -result {*/real.txt: header has no vector v(rfin) (header: time V(SRC_EMF) v(rfout))}

test read-kind {a complex vector read as real fails} -body {
    read_wrdata [case read complex.txt] {frequency real s_1_1 real}
} -returnCodes error -match glob -result {*/complex.txt: vector s_1_1 is complex, expected real}

test read-kind-real {a real vector read as complex fails} -body {
    read_wrdata [case read complex.txt] {frequency real mag(s_2_1) complex}
} -returnCodes error -match glob -result {*/complex.txt: vector mag(s_2_1) is real, expected complex}

test read-twice {a name twice in the header fails} -body {
    read_wrdata [case read two_scales.txt] {time real v(rfout) real}
} -returnCodes error -match glob -result {*/two_scales.txt: header names time twice}

test read-short-row {a row with too few fields fails} -body {
    read_wrdata [case read short_row.txt] {time real v(rfout) real}
} -returnCodes error -match glob -result {*/short_row.txt line 3: 2 fields, expected 3}

test read-long-row {a row with too many fields fails} -body {
    read_wrdata [case read long_row.txt] {time real v(rfout) real}
} -returnCodes error -match glob -result {*/long_row.txt line 4: 4 fields, expected 3}

test read-inner-blank {a blank line among the rows fails} -body {
    read_wrdata [case read inner_blank.txt] {time real v(rfout) real}
} -returnCodes error -match glob -result {*/inner_blank.txt line 3: 0 fields, expected 3}

test read-nan {nan is not a number} -body {
    read_wrdata [case read nan.txt] {time real v(rfout) real}
} -returnCodes error -match glob -result {*/nan.txt line 3: not a number: nan}

test read-bad-number {a malformed number fails} -body {
    read_wrdata [case read bad_number.txt] {time real v(rfout) real}
} -returnCodes error -match glob -result {*/bad_number.txt line 3: not a number: 2.0000000.e-02}

# TONE AND GAIN

# One pole: the gain from the EMF to RFOUT is 2/(1 + j f/fp) with fp = 4 GHz, so the
# gain at 2.44 GHz is 20*log10(4/sqrt(1 + 0.61^2)) = 10.6673 dB. The record starts late,
# with offsets, and holds no whole number of periods.
set pole [expr {2.44 / 4.0}]
set response [expr {2.0 / sqrt(1.0 + $pole ** 2)}]
set onePole [write_tones [file join $scratch one_pole.txt] 2.44e9 3.1e-6 1e-11 1003 [list \
    {0.002 0.01 0.3} \
    [list 0.9 [expr {0.01 * $response}] [expr {0.3 - atan($pole)}]]]]

test gain-one-pole {one-pole response within 0.05 dB} -body {
    set data [read_wrdata $onePole {time real v(s1) real v(s2) real}]
    gain_db [dict get $data time] [dict get $data v(s1)] [dict get $data v(s2)] 2.44e9
} -match near -result {10.6673 0.05}

test tone-harmonic {amplitude beside an offset and a third harmonic} -body {
    set path [write_tones [file join $scratch harmonic.txt] 2.44e9 0.0 1e-11 2000 {{0.4 0.25 1.0 0.0 0.0 0.05 0.2}}]
    set data [read_wrdata $path {time real v(s1) real}]
    tone_amplitude [dict get $data time] [dict get $data v(s1)] 2.44e9
} -match near -result {0.25 1e-4}

test tone-last-periods {only the last whole periods count} -body {
    set path [write_tones [file join $scratch late.txt] 1e9 0.0 1e-11 351 {{0.0 0.2 0.0}}]
    set data [read_wrdata $path {time real v(s1) real}]
    set values [dict get $data v(s1)]
    for {set i 0} {$i < 50} {incr i} {
        lset values $i 5.0
    }
    tone_amplitude [dict get $data time] $values 1e9
} -match near -result {0.2 1e-6}

test tone-uneven {unevenly spaced samples fail} -body {
    set path [write_tones [file join $scratch uneven.txt] 2.44e9 0.0 1e-11 500 {{0.0 0.1 0.0}}]
    set data [read_wrdata $path {time real v(s1) real}]
    set time [dict get $data time]
    lset time 200 [expr {[lindex $time 200] + 2e-12}]
    tone_amplitude $time [dict get $data v(s1)] 2.44e9
} -returnCodes error -match glob -result {tone: time is not evenly spaced at sample 200 *}

test tone-short {a record shorter than a period fails} -body {
    set path [write_tones [file join $scratch short.txt] 2.44e9 0.0 1e-11 40 {{0.0 0.1 0.0}}]
    set data [read_wrdata $path {time real v(s1) real}]
    tone_amplitude [dict get $data time] [dict get $data v(s1)] 2.44e9
} -returnCodes error -result {tone: record shorter than one period at 2.44e9 Hz}

test tone-coarse {fewer than 8 samples a period fails} -body {
    set path [write_tones [file join $scratch coarse.txt] 2.44e9 0.0 6e-11 400 {{0.0 0.1 0.0}}]
    set data [read_wrdata $path {time real v(s1) real}]
    tone_amplitude [dict get $data time] [dict get $data v(s1)] 2.44e9
} -returnCodes error -match glob -result {tone: step * gives fewer than 8 samples a period at 2.44e9 Hz}

# 25 ns at 10 ps holds 61 periods of 2.44 GHz and 62 of 2.48 GHz, so the neighbour and the
# offset leave the bin, and the samples before the window do not count.
test bin-amplitude {one bin over a window of whole periods} -body {
    set pi [expr {acos(-1.0)}]
    set values [lrepeat 100 5.0]
    for {set i 0} {$i < 2500} {incr i} {
        set t [expr {$i * 1e-11}]
        lappend values [expr {0.3 + 0.25 * sin(2.0 * $pi * 2.44e9 * $t + 0.4) + 0.1 * sin(2.0 * $pi * 2.48e9 * $t)}]
    }
    bin_amplitude $values 100 2500 1e-11 2.44e9
} -match near -result {0.25 1e-9}

test gain-no-tone {a silent source fails} -body {
    set path [write_tones [file join $scratch silent.txt] 2.44e9 0.0 1e-11 500 {{0.0 0.0 0.0} {0.0 0.1 0.0}}]
    set data [read_wrdata $path {time real v(s1) real v(s2) real}]
    gain_db [dict get $data time] [dict get $data v(s1)] [dict get $data v(s2)] 2.44e9
} -returnCodes error -match glob -result {tone: no tone at 2.44e9 Hz *}

# S11

test s11-db {S11 in dB is 20 log10 of its magnitude} -body {
    s11_db {0.06 -0.08}
} -match near -result {-20.0 1e-9}

# S11 of 0.5, 0.1 and 0.01 in magnitude is -6.02, -20 and -40 dB.
test s11-worst-first {worst S11 first in the band} -body {
    worst_s11_db {2.40e9 2.44e9 2.48e9} {{0.5 0.0} {0.0 0.1} {0.01 0.0}} 2.40e9 2.48e9
} -match near -result {-6.0206 1e-4}

test s11-worst-last {worst S11 last in the band} -body {
    worst_s11_db {2.40e9 2.44e9 2.48e9} {{0.01 0.0} {0.0 0.1} {0.0 -0.5}} 2.40e9 2.48e9
} -match near -result {-6.0206 1e-4}

test s11-outside-band {points just outside the band are not picked} -body {
    worst_s11_db {2.3999e9 2.40e9 2.44e9 2.48e9 2.4801e9} \
        {{0.9 0.0} {0.01 0.0} {0.0 0.1} {0.01 0.0} {0.0 0.9}} 2.40e9 2.48e9
} -match near -result {-20.0 1e-9}

test s11-band-edges {edges printed one digit short still count} -body {
    worst_s11_db {2.39999999e9 2.44e9 2.48000001e9} {{0.5 0.0} {0.0 0.1} {0.0 0.3}} 2.40e9 2.48e9
} -match near -result {-6.0206 1e-4}

test s11-no-band {no point in the band fails} -body {
    worst_s11_db {2.3e9 2.5e9} {{0.1 0.0} {0.1 0.0}} 2.40e9 2.48e9
} -returnCodes error -result {sp: no frequency point from 2.40e9 to 2.48e9 Hz}

# MU

# A matched attenuator of gain k has mu = 1/k^2.
test mu-attenuator {matched 6 dB attenuator} -body {
    mu {0.0 0.0} {0.5 0.0} {0.5 0.0} {0.0 0.0}
} -match near -result {4.0 1e-12}

# A unilateral two-port with |S11| < 1 has mu = 1/|S22|. S11 is complex, so a missing
# conjugate changes the result.
test mu-unilateral {unilateral amplifier} -body {
    mu {0.3 0.4} {0.0 0.0} {3.0 -4.0} {-0.48 0.64}
} -match near -result {1.25 1e-12}

# A series reactance of 50 ohm between 50 ohm ports is lossless, so mu = 1. A wrong sign
# in Delta or a missing conjugate moves it.
test mu-lossless {series reactance} -body {
    mu {0.2 0.4} {0.8 -0.4} {0.8 -0.4} {0.2 0.4}
} -match near -result {1.0 1e-12}

test mu-least-first {least mu first} -body {
    least_mu {{0.3 0.4} {0.0 0.0}} {{0.0 0.0} {0.5 0.0}} {{3.0 -4.0} {0.5 0.0}} {{-0.48 0.64} {0.0 0.0}}
} -match near -result {1.25 1e-12}

test mu-least-last {least mu last} -body {
    least_mu {{0.0 0.0} {0.3 0.4}} {{0.5 0.0} {0.0 0.0}} {{0.5 0.0} {3.0 -4.0}} {{0.0 0.0} {-0.48 0.64}}
} -match near -result {1.25 1e-12}

test mu-empty {no points fails} -body {
    least_mu {} {} {} {}
} -returnCodes error -result {sp: no frequency points}

# EDGES

# A ramp of 1 ns from 0 to 1.8 V, centred on the given time
proc ramp {t center} {
    expr {min(1.8, max(0.0, 1.8 * ($t - $center + 5e-10) / 1e-9))}
}

# Samples every 0.25 ns a clock of 100 ns period that rises through 0.9 V at 40.5 ns,
# 140.5 ns and so on, a release that rises through 0.9 V at the given time, and pulses of
# done given as {rise fall} pairs.
proc edge_record {release donePulses} {
    set data [dict create time {} clk {} rst_n {} done {}]
    for {set i 0} {$i <= 6000} {incr i} {
        set t [expr {$i * 2.5e-10}]
        set phase [expr {fmod($t, 1e-7)}]
        set done 0.0
        foreach {rise fall} $donePulses {
            set done [expr {$done + [ramp $t $rise] - [ramp $t $fall]}]
        }
        dict lappend data time $t
        dict lappend data clk [expr {[ramp $phase 4.05e-8] - [ramp $phase 9.05e-8]}]
        dict lappend data rst_n [ramp $t $release]
        dict lappend data done $done
    }
    return $data
}

test edges-crossing {crossing time is interpolated} -body {
    rising_crossings {0.0 1.0 2.0 3.0} {0.0 0.6 1.8 0.0} 0.9
} -match near -result {1.25 1e-12}

test edges-count {twelve edges between release and done} -body {
    count_rises_between [edge_record 2.305e-7 {1.3455e-6 2e-6}] time clk rst_n done 0.9
} -result 12

test edges-release-before-edge {release just before an edge counts that edge} -body {
    count_rises_between [edge_record 2.4e-7 {1.3455e-6 2e-6}] time clk rst_n done 0.9
} -result 12

test edges-release-after-edge {release just after an edge leaves that edge out} -body {
    count_rises_between [edge_record 2.41e-7 {1.3455e-6 2e-6}] time clk rst_n done 0.9
} -result 11

test edges-done-after-edge {done just after an edge counts that edge} -body {
    count_rises_between [edge_record 2.305e-7 {1.341e-6 2e-6}] time clk rst_n done 0.9
} -result 12

test edges-done-before-edge {done just before an edge leaves that edge out} -body {
    count_rises_between [edge_record 2.305e-7 {1.34e-6 2e-6}] time clk rst_n done 0.9
} -result 11

test edges-early-done {done high before the release is ignored} -body {
    count_rises_between [edge_record 2.305e-7 {6.05e-8 8.05e-8 1.3455e-6 2e-6}] time clk rst_n done 0.9
} -result 12

test edges-no-release {a release that never happens fails} -body {
    count_rises_between [edge_record 2e-6 {1.3455e-6 2e-6}] time clk rst_n done 0.9
} -returnCodes error -result {edges: rst_n never rises through 0.9}

test edges-no-done {done that never rises fails} -body {
    count_rises_between [edge_record 2.305e-7 {}] time clk rst_n done 0.9
} -returnCodes error -result {edges: done never rises through 0.9 after rst_n at 2.305e-07 s}

test edges-done-only-before {done that rises only before the release fails} -body {
    count_rises_between [edge_record 2.305e-7 {6.05e-8 2e-6}] time clk rst_n done 0.9
} -returnCodes error -result {edges: done never rises through 0.9 after rst_n at 2.305e-07 s}

test edges-backwards {time that goes backwards fails} -body {
    count_rises_between {time {0.0 2.0 1.0} clk {0.0 0.0 0.0} rst_n {0.0 1.8 1.8} done {0.0 0.0 1.8}} \
        time clk rst_n done 0.9
} -returnCodes error -result {edges: time goes backwards at 1.0}

finish
