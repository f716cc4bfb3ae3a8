* Knivel gain from the 50-ohm source to the mixer input, after the trim search
.include $ROOT/spice/coil.spice
.include $ROOT/spice/knivel_analog.spice
.include $ROOT/benches/fixture.spice

* SOURCE AND DEVICE UNDER TEST
vsource emf 0 dc 0 ac 1
rsource emf port 50 noisy=0
xinput port rfin vss board_input
xdut vdd vss vddrep rfin rfout vref b4 b3 b2 b1 b0 half cmpclk cmp knivel_analog
xmixer rfout vss mixer_input

.include $ROOT/benches/search.spice

.control
echo "code = $code"
ac lin 9 2.40g 2.48g
* The mixer input sits on the die, so the gain is read against the die's VSS.
let gain = db(2*(v(rfout) - v(vss))/v(emf))
meas ac gain_db find gain at=2.44g
.endc
.end
