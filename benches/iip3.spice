* Knivel two-tone intermodulation at 2.440 and 2.445 GHz in the gain mode at the GAIN pins, after the trim search
.include $ROOT/spice/coil.spice
.include $ROOT/spice/knivel_analog.spice
.include $ROOT/benches/fixture.spice

* TWO TONES AND DEVICE UNDER TEST
vtone1 emf middle dc 0 sin(0 0 2.440g)
vtone2 middle 0 dc 0 sin(0 0 2.445g)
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
* its 10 MHz kickback would put sidebands of the tones on the third-order frequencies.
alter @vclock[pulse] = [ 0 0 50n 1n 1n 48n 100n ]
let level = $supply*pin1
alter vgain1 dc = $&level
let level = $supply*pin0
alter vgain0 dc = $&level

* POWER STEPS
* Each tone's available power is amplitude^2/(8*50 ohm). The record is 200 ns, one period
* of the 5 MHz spacing, after 50 ns for the input and output networks to settle.
* A maximum step of 2 ps keeps each power's intercept within 0.1 dB of a 1 ps run, at half
* the run time.
save v(emf) v(rfout)
set index = 1
* Each mode's powers lie higher by its gain step, 6.02 dB a mode, so that the same
* stretch of output is swept.
foreach power -40 -35 -30
  let level = $power + 6.02*(2*pin1 + pin0)
  let amplitude = sqrt(400*10^(level/10 - 3))
  alter @vtone1[sin] = [ 0 $&amplitude 2.440g ]
  alter @vtone2[sin] = [ 0 $&amplitude 2.445g ]
  tran 10p 250n 50n 2p
  linearize v(emf) v(rfout)
  wrdata tones{$index}.txt v(emf) v(rfout)
  let level = $index + 1
  set index = "$&level"
  destroy all
end
.endc
.end
