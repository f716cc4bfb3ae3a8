* Knivel transistors at one corner for the model fit: trim search, band, noise and supply current
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/coil.spice
.include $ROOT/spice/knivel_analog.spice
.include $ROOT/benches/fixture.spice

* SOURCE AND DEVICE UNDER TEST
vsource emf 0 dc 0 ac 1
rsource emf port 50 noisy=0
xinput port board vss board_input
vsense board rfin 0
xdut vdd vss vddrep rfin rfout vref b4 b3 b2 b1 b0 half cmpclk cmp knivel_analog
xmixer rfout vss mixer_input

.include $ROOT/benches/search.spice

.control
echo "code = $code"

* SUPPLY CURRENT
op
let supply_current = -i(vdd)
echo "idd = $&supply_current"

* BAND
set wr_singlescale
set wr_vecnames
ac lin 201 1.5g 3.5g
wrdata band.txt v(emf) v(rfin) v(rfout) v(xdut.out) i(vsense)

* NOISE
noise v(rfout) vsource lin 3 2.40g 2.48g
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
