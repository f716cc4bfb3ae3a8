source [file join [file dirname [file normalize [info script]]] common.tcl]

# Three copies of the model from 50 ohm sources. lin with cin and lt with ct resonate at
# 2.44 GHz, so 1 V of EMF drives 10 mA into rin and 0.30662 V across cin. The gain into a
# matched load is then 2 af gm rt 0.30662 = 3.92473. The third copy sits at 0.2 V of gate
# bias, where gm + 3 a3 (0.2 V)^2 is a quarter of gm. A noise voltage in series with the
# source is referred to it as it is, and a shunt noise current as in times 50 ohm.
set deck {model check
.model plain knivel rin=50 lin=2n cin=2.127309184p gm=40m a3=-0.25 af=0.8 rt=200 lt=2n ct=2.127309184p en=1n in=0 idd=5m
.model current knivel rin=50 lin=2n cin=2.127309184p gm=40m a3=-0.25 af=0.8 rt=200 lt=2n ct=2.127309184p en=0 in=2p idd=5m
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
noise v(a_rfout) va lin 1 2.44g 2.44g
let level = inoise_spectrum
echo "voltage_noise = $&level"
noise v(b_rfout) vb lin 1 2.44g 2.44g
let level = inoise_spectrum
echo "current_noise = $&level"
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

test va-output-dc {the follower output sits at 0 V} -body {
    dict get [run_model] output_dc
} -match near -result {0.0 1e-12}

finish
