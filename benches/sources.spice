* Supply, package, reference, trim code, gain step and comparator clock sources of the small-signal benches
.include $ROOT/build/rtl/knivel_gain.spice

* SUPPLY, PACKAGE AND REFERENCE
vdd supply 0 {vdd}
vrepsense supply repsupply 0
xpackage supply repsupply vdd vddrep vss package
vreference supply vrefsource dc 0.5
rreference vrefsource vref 1k

* TRIM CODE SOURCES
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vhalf half 0 0

* GAIN PINS AND DECODE
* The deck's own search stands in for the logic's, so the decode's done input is held high.
vgain1 gainsource1 0 0
rgain1 gainsource1 gain1 50
vgain0 gainsource0 0 0
rgain0 gainsource0 gain0 50
vdone done 0 {vdd}
xdecode vdd vss gain1 gain0 done through4 through2 through1 dump4 dump2 dump1 knivel_gain

* COMPARATOR CLOCK
* Each step of the search starts from its own operating point, with the trial code already
* settled, so the clock rises 5 ns in, not a half period as in the logic.
vclock clocksource 0 pulse(0 {vdd} 5n 1n 1n 48n 100n)
rclock clocksource cmpclk 50
