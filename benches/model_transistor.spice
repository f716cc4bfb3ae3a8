* Knivel transistors at one corner for the model fit: trim search, then band and noise in each gain mode
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $KIT_CELLS
.include $ROOT/spice/coil.spice
.include $ROOT/spice/knivel_analog.spice
.include $ROOT/benches/fixture.spice

* SOURCE AND DEVICE UNDER TEST
vsource emf 0 dc 0 ac 1
rsource emf port 50 noisy=0
xinput port board vss board_input
vsense board rfin 0
xdut vdd vss vddrep rfin rfout vref b4 b3 b2 b1 b0 half cmpclk cmp
+ through4 through2 through1 dump4 dump2 dump1 knivel_analog
xmixer rfout vss mixer_input

.include $ROOT/benches/search.spice

.control
echo "code = $code"

* SUPPLY CURRENT
op
let supply_current = -i(vdd)
echo "idd = $&supply_current"

set wr_singlescale
set wr_vecnames

* NOISE SOURCES
* Each source scales the source resistance and the board's series inductance, so that the
* input noise voltage, the noise current and their correlation can be told apart.
let resistance = @rsource[resistance]
let inductance = @l.xinput.llg[inductance]
compose resistance_factors values $RESISTANCE_FACTORS
compose inductance_factors values $INDUCTANCE_FACTORS
set sources = $curplot

foreach mode 00 01 10 11
  let level = $supply*floor($mode/10)
  alter vgain1 dc = $&level
  let level = $supply*($mode - 10*floor($mode/10))
  alter vgain0 dc = $&level

  * BAND
  ac lin 201 1.5g 3.5g
  wrdata band_{$mode}.txt v(emf) v(rfin) v(rfout) v(xdut.out) i(vsense)
  destroy

  * NOISE
  setplot $sources
  foreach source $SOURCES
    let level = {$sources}.resistance*{$sources}.resistance_factors[$source]
    alter rsource = $&level
    let level = {$sources}.inductance*{$sources}.inductance_factors[$source]
    alter l.xinput.llg = $&level
    noise v(rfout) vsource lin 3 2.40g 2.48g
    setplot previous
    wrdata noise_{$mode}_{$source}.txt inoise_spectrum
    destroy
    setplot $sources
  end
  let level = {$sources}.resistance
  alter rsource = $&level
  let level = {$sources}.inductance
  alter l.xinput.llg = $&level
end
.endc
.end
