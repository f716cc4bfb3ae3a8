* Knivel trim search over mismatch: core current against 8 Vref/Rrep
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
echo "rrep_change_pct = $rrep_change_pct"

* CURRENT ERROR
op
let vref_drop = v(vddrep) - v(vref)
let rrep = (v(vddrep) - v(xdut.rep))/i(vrepsense)
let core = i(l.xdut.xcoils.xsource.l1)
let target = 8*vref_drop/rrep
let current_error_pct = 100*(core/target - 1)
let core_ma = 1000*core
echo "core_ma = $&core_ma"

* ERROR TERMS
let replica = i(vrepsense)
let ratio_error_pct = 100*(core/(8*replica) - 1)
let replica_error_pct = 100*(replica*rrep/vref_drop - 1)
echo "ratio_error_pct = $&ratio_error_pct"
echo "replica_error_pct = $&replica_error_pct"
if $rrep_change_pct < 0.01
  echo "current_error_pct = $&current_error_pct"
else
  echo "Rrep changed by $rrep_change_pct percent during the search, so no error is reported"
end
.endc
.end
