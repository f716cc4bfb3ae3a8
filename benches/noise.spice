* Knivel noise figure at 2.44 GHz from .noise in each gain mode, after the trim search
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

* POLY RESISTOR NOISE CHECK
icheck 0 poly dc 1m ac 1
xpoly poly 0 0 sky130_fd_pr__res_high_po_1p41 l=3.13
iplain 0 plain dc 1m ac 1
rplain plain 0 1k

.include $ROOT/benches/search.spice

.control
echo "code = $code"
noise v(rfout,vss) vsource lin 1 2.44g 2.44g
let nf = 10*log10(1 + inoise_spectrum^2/(4*boltz*290*50))
echo "nf_db = $&nf"

* STEPPED MODES
foreach mode 01 10 11
  let level = $supply*floor($mode/10)
  alter vgain1 dc = $&level
  let level = $supply*($mode - 10*floor($mode/10))
  alter vgain0 dc = $&level
  noise v(rfout,vss) vsource lin 1 2.44g 2.44g
  let nf = 10*log10(1 + inoise_spectrum^2/(4*boltz*290*50))
  echo "nf_db_$mode = $&nf"
end
alter vgain1 dc = 0
alter vgain0 dc = 0

* The poly model must make thermal noise for the figure above to hold.
op
let level = v(poly)/1m
set poly_ohm = "$&level"
noise v(poly) icheck lin 1 1meg 1meg
let level = onoise_spectrum^2/$poly_ohm
set poly_density = "$&level"
noise v(plain) iplain lin 1 1meg 1meg
let resistor_noise_ratio = $poly_density/(onoise_spectrum^2/1000)
echo "resistor_noise_ratio = $&resistor_noise_ratio"
.endc
.end
