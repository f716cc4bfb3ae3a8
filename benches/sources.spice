* Supply, package, reference, trim code and comparator clock sources of the small-signal benches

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

* COMPARATOR CLOCK
vclock clocksource 0 pulse(0 {vdd} 50n 1n 1n 48n 100n)
rclock clocksource cmpclk 50
