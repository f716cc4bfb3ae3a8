source [file join [file dirname [file normalize [info script]]] common.tcl]

# Three copies of the model from 50 ohm sources. lin with cin and lt with ct resonate at
# 2.44 GHz, so 1 V of EMF drives 10 mA into rin and 0.30662 V across cin. The gain into a
# matched load is then 2 af gm rt 0.30662 = 3.92473. The third copy sits at 0.2 V of gate
# bias, where gm + 3 a3 (0.2 V)^2 is a quarter of gm. A noise voltage in series with the
# source is referred to it as it is, and a shunt noise current as in times 50 ohm.
#
# Two copies in stepped modes take mode 00's parameters where the card gives none, with a
# share of 1/4 in mode 10, so that its gain is a quarter, and 2 nV of noise voltage in mode
# 11 alone. These copies and the two below draw no supply current.
#
# Two copies sit behind 50 ohm and 3.261358 nH, zs = 50 + j50 ohm at 2.44 GHz, with en = 1 nV,
# in = 4 pA and a correlation of 0.6. The input noise is en^2 + |zs|^2 in^2 + 2 en in Re(c zs),
# and with 4 k 290 K 50 ohm = 8.00776e-19 V^2/Hz:
#   c at 120 degrees, Re(c zs) = 0.6 (-25 - 43.301) = -40.981, noise 7.52155e-19, NF 2.8764 dB
#   c at -120 degrees, Re(c zs) = 0.6 (-25 + 43.301) = 10.981, noise 1.16785e-18, NF 3.9065 dB
set deck {model check
.model plain knivel rin=50 lin=2n cin=2.127309184p gm=40m a3=-0.25 af=0.8 rt=200 lt=2n ct=2.127309184p en=1n in=0 idd=5m
.model current knivel rin=50 lin=2n cin=2.127309184p gm=40m a3=-0.25 af=0.8 rt=200 lt=2n ct=2.127309184p en=0 in=2p idd=5m
.model stepped knivel rin=50 lin=2n cin=2.127309184p gm=40m a3=-0.25 af=0.8 rt=200 lt=2n ct=2.127309184p en=0 in=0 idd=0
+ share_10=0.25 en_11=2n
.model leading knivel rin=50 lin=0 cin=1p gm=40m af=0.8 rt=200 lt=2n ct=2p en=1n in=4p correlation=0.6 correlation_phase=120 idd=0
.model lagging knivel rin=50 lin=0 cin=1p gm=40m af=0.8 rt=200 lt=2n ct=2p en=1n in=4p correlation=0.6 correlation_phase=-120 idd=0
vdd vdd 0 1.8
va a_emf 0 dc 0 ac 1
ra a_emf a_rfin 50 noisy=0
na a_rfin a_rfout vdd 0 plain
vb b_emf 0 dc 0 ac 1
rb b_emf b_rfin 50 noisy=0
nb b_rfin b_rfout vdd 0 current
vc c_emf 0 dc 0.2 ac 1
rc c_emf c_rfin 50 noisy=0
nc c_rfin c_rfout vdd 0 plain
vd d_emf 0 dc 0 ac 1
rd d_emf d_rfin 50 noisy=0
nd d_rfin d_rfout vdd 0 stepped mode=2
ve e_emf 0 dc 0 ac 1
re e_emf e_rfin 50 noisy=0
ne e_rfin e_rfout vdd 0 stepped mode=3
vf f_emf 0 dc 0 ac 1
rf f_emf f_source 50 noisy=0
lf f_source f_rfin 3.261358n
nf f_rfin f_rfout vdd 0 leading
vg g_emf 0 dc 0 ac 1
rg g_emf g_source 50 noisy=0
lg g_source g_rfin 3.261358n
ng g_rfin g_rfout vdd 0 lagging
.control
pre_osdi knivel.osdi
op
let supply = -i(vdd)
echo "supply = $&supply"
let level = v(a_rfout)
echo "output_dc = $&level"
ac lin 1 2.44g 2.44g
let level = mag(2*v(a_rfout)/v(a_emf))
echo "gain = $&level"
let level = mag(2*v(c_rfout)/v(c_emf))
echo "biased_gain = $&level"
let level = mag(2*v(d_rfout)/v(d_emf))
echo "stepped_gain = $&level"
noise v(a_rfout) va lin 1 2.44g 2.44g
let level = inoise_spectrum
echo "voltage_noise = $&level"
noise v(b_rfout) vb lin 1 2.44g 2.44g
let level = inoise_spectrum
echo "current_noise = $&level"
noise v(e_rfout) ve lin 1 2.44g 2.44g
let level = inoise_spectrum
echo "stepped_noise = $&level"
noise v(f_rfout) vf lin 1 2.44g 2.44g
let level = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "leading_nf = $&level"
noise v(g_rfout) vg lin 1 2.44g 2.44g
let level = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "lagging_nf = $&level"
.endc
.end
}

# Compiles the model and runs the deck with the project's start-up file, and returns the
# printed figures. A missing tool or a failed run is an error.
proc run_model {} {
    set directory [folder va]
    exec openvaf [file join $::root model knivel.va] -o [file join $directory knivel.osdi] 2>@1
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
    set channel [open [file join $directory check.sp] w]
    puts $channel $::deck
    close $channel

    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b check.sp 2>@1} output]
    cd $here
    if {$status || [regexp -nocase {error} $output]} {
        error "ngspice: $output"
    }
    set figures {}
    foreach {line name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

test va-figures {gain, bias point, noise and supply of the compiled model} -body {
    run_model
} -match within -result {
    gain 3.92473 1e-5 biased_gain 0.981182 1e-5 voltage_noise 1e-9 1e-5 current_noise 1e-10 1e-5
    supply 0.015 1e-6
}

test va-modes {a stepped mode takes its own share and noise} -body {
    run_model
} -match within -result {stepped_gain 0.981182 1e-5 stepped_noise 2e-9 1e-5}

test va-correlation {NF behind 50 + j50 ohm meets the formula with the correlation's sign} -body {
    run_model
} -match within -result {leading_nf 2.8764 1e-4 lagging_nf 3.9065 1e-4}

test va-output-dc {the follower output sits at 0 V} -body {
    dict get [run_model] output_dc
} -match near -result {0.0 1e-12}

finish
