* Knivel at the full trim code with HALF: supply current, core current and cascode headroom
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

* FULL CODE
alter vb4 dc = $&supply
alter vb3 dc = $&supply
alter vb2 dc = $&supply
alter vb1 dc = $&supply
alter vb0 dc = $&supply
alter vhalf dc = $&supply
tran 1n 300n
let last = length(v(supply)) - 1
let idd_ma = -1000*i(vdd)[last]
let core_ma = 1000*i(l.xdut.xcoils.xsource.l1)[last]
echo "idd_ma = $&idd_ma"
echo "core_ma = $&core_ma"

* CASCODE HEADROOM
* The replica pair runs at the core's current density, so its saturation voltages stand for M1 and M2,
* whose bus instance names the device probe can't reach.
let m1_vds = v(xdut.xcore.xcore.drain1)[last] - v(xdut.src)[last]
let m2_vds = v(xdut.out)[last] - v(xdut.xcore.xcore.drain1)[last]
let m1_headroom = m1_vds - @m.xdut.xcore.xreplica.xm1r.msky130_fd_pr__nfet_01v8[vdsat]
let m2_headroom = m2_vds - @m.xdut.xcore.xreplica.xm2r.msky130_fd_pr__nfet_01v8[vdsat]
echo "m1_headroom = $&m1_headroom"
echo "m2_headroom = $&m2_headroom"
.endc
.end
