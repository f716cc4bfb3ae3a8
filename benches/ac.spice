* Knivel gain from the 50-ohm source to the mixer input in each gain mode, after the trim search
.include $ROOT/spice/coil.spice
.include $ROOT/spice/knivel_analog.spice
.include $ROOT/benches/fixture.spice

* SOURCE AND DEVICE UNDER TEST
vsource emf 0 dc 0 ac 1
rsource emf port 50 noisy=0
xinput port rfin vss board_input
xdut vdd vss vddrep rfin rfout vref b4 b3 b2 b1 b0 half cmpclk cmp
+ through4 through2 through1 dump4 dump2 dump1 knivel_analog
xmixer rfout vss mixer_input

.include $ROOT/benches/search.spice

.control
echo "code = $code"

* FULL GAIN
op
let level = i(l.xdut.xcoils.xsource.l1)
set core_full = "$&level"
ac lin 9 2.40g 2.48g
* The mixer input sits on the die, so the gain is read against the die's VSS.
let gain = db(2*(v(rfout) - v(vss))/v(emf))
meas ac gain_db find gain at=2.44g
set gain_full = "$&gain_db"

* STEPPED MODES
* Each mode is set at the GAIN pins, so the decode cells drive the island switches.
foreach mode 01 10 11
  let level = $supply*floor($mode/10)
  alter vgain1 dc = $&level
  let level = $supply*($mode - 10*floor($mode/10))
  alter vgain0 dc = $&level
  op
  let level = 100*(i(l.xdut.xcoils.xsource.l1)/$core_full - 1)
  echo "core_change_pct_$mode = $&level"
  ac lin 1 2.44g 2.44g
  let level = db(2*(v(rfout) - v(vss))/v(emf))
  echo "gain_db_$mode = $&level"
  let level = $gain_full - level
  echo "gain_step_db_$mode = $&level"
end
.endc
.end
