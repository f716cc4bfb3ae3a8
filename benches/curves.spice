* Knivel gain, input match and noise figure against frequency, after the trim search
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
set wr_singlescale
set wr_vecnames

* GAIN AND MATCH
* S11 is taken at the port against 50 ohm with the mixer load in place, so it can differ
* from the sp bench, whose second port loads RFOUT, by a few tenths of a dB.
ac lin 91 2.0g 2.9g
let gain_db = db(2*(v(rfout) - v(vss))/v(emf))
let impedance = 50*v(port)/(v(emf) - v(port))
let s11_db = db((impedance - 50)/(impedance + 50))
wrdata gain.txt gain_db s11_db
meas ac gain_2g44_db find gain_db at=2.44g

* NOISE FIGURE
noise v(rfout,vss) vsource lin 91 2.0g 2.9g
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*boltz*290*50))
wrdata noise.txt nf_db

* The sweep has a point every 10 MHz, so 2.44 GHz is point 44.
let nf_2g44_db = nf_db[44]
echo "nf_2g44_db = $&nf_2g44_db"

.endc
.end
