* Knivel gain step: the DC current in Lout through three steps at the GAIN pins, after the trim search, without a tone
.include $ROOT/spice/coil.spice
.include $ROOT/spice/knivel_analog.spice
.include $ROOT/benches/fixture.spice

* QUIET SOURCE AND DEVICE UNDER TEST
vsource emf 0 dc 0
rsource emf port 50
xinput port rfin vss board_input
xdut vdd vss vddrep rfin rfout vref b4 b3 b2 b1 b0 half cmpclk cmp
+ through4 through2 through1 dump4 dump2 dump1 knivel_analog
xmixer rfout vss mixer_input

.include $ROOT/benches/search.spice

.control
echo "code = $code"

* STEPS
* The pins step 00 to 11 at 100 ns, 11 to 00 at 300 ns and 00 to 01 at 500 ns, with 1 ns edges.
let high = $supply
alter @vgain1[pwl] = [ 0 0 100n 0 101n $&high 300n $&high 301n 0 ]
alter @vgain0[pwl] = [ 0 0 100n 0 101n $&high 300n $&high 301n 0 500n 0 501n $&high ]
save v(gain1) v(gain0) v(through4) v(through2) v(through1) v(dump4) v(dump2) v(dump1)
+ i(l.xdut.xcoils.xload.l1)
tran 0.1n 700n
let lout = i(l.xdut.xcoils.xload.l1)
set wr_singlescale
set wr_vecnames
wrdata step.txt v(gain1) v(gain0) v(through4) v(through2) v(through1) v(dump4) v(dump2) v(dump1) lout
.endc
.end
