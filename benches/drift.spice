* Knivel core current against supply and temperature with the trim code kept
.include $ROOT/spice/coil.spice
.include $ROOT/spice/knivel_analog.spice
.include $ROOT/benches/fixture.spice

* DEVICE UNDER TEST
xinput 0 rfin vss board_input
xdut vdd vss vddrep rfin rfout vref b4 b3 b2 b1 b0 half cmpclk cmp
+ through4 through2 through1 dump4 dump2 dump1 knivel_analog
xmixer rfout vss mixer_input

.include $ROOT/benches/search.spice

.control
echo "code = $code"

* AT THE TRIM
op
let level = i(l.xdut.xcoils.xsource.l1)
set core_trim = "$&level"
let vref_drop = v(vddrep) - v(vref)
let rrep = (v(vddrep) - v(xdut.rep))/i(vrepsense)
let level = 100*($core_trim/(8*vref_drop/rrep) - 1)
echo "current_error_pct = $&level"
let level = 1000*(v(xdut.force) - v(vref))
echo "force_offset_mv = $&level"
let level = 1000*$core_trim
echo "core_ma = $&level"

* SUPPLY
* Every source that search.spice ties to the supply follows it, so the code stays the same.
foreach level 1.62 1.98
  alter vdd dc = $level
  let bit = $level*floor($code/16)
  alter vb4 dc = $&bit
  let bit = $level*(floor($code/8) - 2*floor($code/16))
  alter vb3 dc = $&bit
  let bit = $level*(floor($code/4) - 2*floor($code/8))
  alter vb2 dc = $&bit
  let bit = $level*(floor($code/2) - 2*floor($code/4))
  alter vb1 dc = $&bit
  let bit = $level*($code - 2*floor($code/2))
  alter vb0 dc = $&bit
  let bit = $level*$half
  alter vhalf dc = $&bit
  alter vdone dc = $level
  op
  let drift = 100*(i(l.xdut.xcoils.xsource.l1)/$core_trim - 1)
  if $level < 1.8
    echo "supply_drift_low_pct = $&drift"
  else
    echo "supply_drift_high_pct = $&drift"
  end
end

* TEMPERATURE
alter vdd dc = $supply
let bit = $supply*floor($code/16)
alter vb4 dc = $&bit
let bit = $supply*(floor($code/8) - 2*floor($code/16))
alter vb3 dc = $&bit
let bit = $supply*(floor($code/4) - 2*floor($code/8))
alter vb2 dc = $&bit
let bit = $supply*(floor($code/2) - 2*floor($code/4))
alter vb1 dc = $&bit
let bit = $supply*($code - 2*floor($code/2))
alter vb0 dc = $&bit
let bit = $supply*$half
alter vhalf dc = $&bit
alter vdone dc = $supply
foreach temperature -20 85
  option temp = $temperature
  op
  let vref_drop = v(vddrep) - v(vref)
  let rrep = (v(vddrep) - v(xdut.rep))/i(vrepsense)
  let drift = 100*(i(l.xdut.xcoils.xsource.l1)/(8*vref_drop/rrep) - 1)
  if $temperature < 27
    echo "temperature_drift_cold_pct = $&drift"
  else
    echo "temperature_drift_hot_pct = $&drift"
  end
end
.endc
.end
