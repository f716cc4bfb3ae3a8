* Knivel tone envelope through the gain steps 00 to 11 and 11 to 00, after the trim search
.include $ROOT/spice/coil.spice
.include $ROOT/spice/knivel_analog.spice
.include $ROOT/benches/fixture.spice

* TONE AND DEVICE UNDER TEST
* -30 dBm available keeps the output well below compression in both modes.
vtone emf 0 dc 0 sin(0 20m 2.44g)
rsource emf port 50 noisy=0
xinput port rfin vss board_input
xdut vdd vss vddrep rfin rfout vref b4 b3 b2 b1 b0 half cmpclk cmp
+ through4 through2 through1 dump4 dump2 dump1 knivel_analog
xmixer rfout vss mixer_input

.include $ROOT/benches/search.spice

.control
echo "code = $code"
set wr_singlescale
set wr_vecnames

* The comparator clock is held low from here, as the logic holds it after DONE.
alter @vclock[pulse] = [ 0 0 50n 1n 1n 48n 100n ]

* STEPS
* The pins step 00 to 11 at 150 ns and back at 350 ns, with 1 ns edges. The time step is
* 1/80 of a period, so that every block of whole periods holds a whole number of samples.
let high = $supply
alter @vgain1[pwl] = [ 0 0 150n 0 151n $&high 350n $&high 351n 0 ]
alter @vgain0[pwl] = [ 0 0 150n 0 151n $&high 350n $&high 351n 0 ]
save v(emf) v(rfout) v(vss) v(gain1) v(gain0)
tran 5.12295082e-12 550n 0 5.12295082e-12
let output = v(rfout) - v(vss)
linearize v(emf) output v(gain1) v(gain0)
wrdata envelope.txt v(emf) output v(gain1) v(gain0)
.endc
.end
