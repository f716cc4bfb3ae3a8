* Knivel single-tone compression at 2.44 GHz in the gain mode at the GAIN pins, after the trim search
.include $ROOT/spice/coil.spice
.include $ROOT/spice/knivel_analog.spice
.include $ROOT/benches/fixture.spice

* TONE AND DEVICE UNDER TEST
vtone emf 0 dc 0 sin(0 0 2.44g)
rsource emf port 50 noisy=0
xinput port rfin vss board_input
xdut vdd vss vddrep rfin rfout vref b4 b3 b2 b1 b0 half cmpclk cmp
+ through4 through2 through1 dump4 dump2 dump1 knivel_analog
xmixer rfout vss mixer_input

.include $ROOT/benches/search.spice

* GAIN MODE
* The run names the level of each GAIN pin, 0 or 1, as the parameters gain1 and gain0.
.csparam pin1 = {gain1}
.csparam pin0 = {gain0}

.control
echo "code = $code"
set wr_singlescale
set wr_vecnames

* The comparator clock is held low from here, as the logic holds it after DONE, because
* its 10 MHz kickback would put sidebands beside the tone that the 25 ns window cannot
* separate from it.
alter @vclock[pulse] = [ 0 0 50n 1n 1n 48n 100n ]
let level = $supply*pin1
alter vgain1 dc = $&level
let level = $supply*pin0
alter vgain0 dc = $&level

* POWER STEPS
* The available power is amplitude^2/(8*50 ohm). The record is 25 ns, 61 periods of the
* tone, after 50 ns for the networks to settle. A large tone lifts the DC level of RFOUT
* by up to 0.19 V, which the mixer's 1 kOhm and 10 pF follow with a time constant of about
* 12 ns. After 50 ns the gain at -8 dBm lies within 0.01 dB of its value after 75 ns,
* where after 25 ns it still lies 0.06 dB high. A maximum step of 5 ps keeps the gain at
* -8 dBm within 0.001 dB of a 2.5 ps run.
save v(emf) v(rfout)
set index = 1
* Each mode's powers lie higher by its gain step, 6.02 dB a mode, so that the same
* stretch of output is swept.
foreach power -40 -30 -24 -22 -20 -18 -17 -16 -15 -14 -12 -10 -8
  let level = $power + 6.02*(2*pin1 + pin0)
  let amplitude = sqrt(400*10^(level/10 - 3))
  alter @vtone[sin] = [ 0 $&amplitude 2.44g ]
  tran 10p 75n 50n 5p
  linearize v(emf) v(rfout)
  wrdata tone{$index}.txt v(emf) v(rfout)
  let level = $index + 1
  set index = "$&level"
  destroy all
end
.endc
.end
