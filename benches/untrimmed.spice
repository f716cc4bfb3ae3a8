* Knivel core current with the trim code held, against 8 Vref/Rrep
.include $ROOT/spice/coil.spice
.include $ROOT/spice/knivel_analog.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/sources.spice

* DEVICE UNDER TEST
xinput 0 rfin vss board_input
xdut vdd vss vddrep rfin rfout vref b4 b3 b2 b1 b0 half cmpclk cmp
+ through4 through2 through1 dump4 dump2 dump1 knivel_analog
xmixer rfout vss mixer_input

.control
op
let supply = v(supply)

* HELD CODE
* The code is the one that the search picks at tt, 1.62 V, without mismatch, and HALF is on as after DONE.
let held_code = 15
let level = supply*floor(held_code/16)
alter vb4 dc = $&level
let level = supply*(floor(held_code/8) - 2*floor(held_code/16))
alter vb3 dc = $&level
let level = supply*(floor(held_code/4) - 2*floor(held_code/8))
alter vb2 dc = $&level
let level = supply*(floor(held_code/2) - 2*floor(held_code/4))
alter vb1 dc = $&level
let level = supply*(held_code - 2*floor(held_code/2))
alter vb0 dc = $&level
alter vhalf dc = $&supply
echo "code = $&held_code"

* CURRENT ERROR
op
let vref_drop = v(vddrep) - v(vref)
let rrep = (v(vddrep) - v(xdut.rep))/i(vrepsense)
let core = i(l.xdut.xcoils.xsource.l1)
let untrimmed_error_pct = 100*(core/(8*vref_drop/rrep) - 1)
let core_ma = 1000*core
echo "core_ma = $&core_ma"
echo "untrimmed_error_pct = $&untrimmed_error_pct"
.endc
.end
