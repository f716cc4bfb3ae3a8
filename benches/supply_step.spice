* Knivel core current and gain through a 100 mV supply step in 1 us, with the trim code kept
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

* BEFORE THE STEP
* The logic holds the comparator clock low once the search is done.
alter @vclock[pulse] = [ 0 0 5n 1n 1n 48n 100n ]
op
let level = 1000*i(l.xdut.xcoils.xsource.l1)
echo "core_ma_before = $&level"
ac lin 1 2.44g 2.44g
* The mixer input sits on the die, so the gain is read against the die's VSS.
let level = db(2*(v(rfout) - v(vss))/v(emf))
set gain_before = "$&level"
echo "gain_db_before = $&level"

* SUPPLY STEP
* The supply, VREF through vreference, and every source at a logic high rise together from 1 us to 2 us.
let level = $supply + 0.1
set high = "$&level"
alter @vdd[pwl] = [ 0 $supply 1u $supply 2u $high ]
alter @vdone[pwl] = [ 0 $supply 1u $supply 2u $high ]
let level = $supply*$half
let raised = $high*$half
alter @vhalf[pwl] = [ 0 $&level 1u $&level 2u $&raised ]
foreach bit 4 3 2 1 0
  let value = floor($code/2^$bit) - 2*floor($code/2^($bit + 1))
  let level = $supply*value
  let raised = $high*value
  alter @vb{$bit}[pwl] = [ 0 $&level 1u $&level 2u $&raised ]
end
save i(l.xdut.xcoils.xsource.l1) v(rfout) v(vss) v(emf)
tran 1n 5u 0 5n
let core = 1000*i(l.xdut.xcoils.xsource.l1)
meas tran core_average_before avg core from=0.5u to=1u
meas tran core_during_max max core from=1u to=4u
meas tran core_during_min min core from=1u to=4u
meas tran core_ma_after avg core from=4.5u to=5u
echo "core_ma_during_max = $&core_during_max"
echo "core_ma_during_min = $&core_during_min"
echo "core_ma_after = $&core_ma_after"
let level = 100*(core_during_max/core_average_before - 1)
echo "core_during_max_pct = $&level"
let level = 100*(core_during_min/core_average_before - 1)
echo "core_during_min_pct = $&level"
let level = 100*(core_ma_after/core_average_before - 1)
echo "core_after_pct = $&level"

* AFTER THE STEP
* The operating point takes each source's DC value, not its PWL.
alter vdd dc = $high
alter vdone dc = $high
let raised = $high*$half
alter vhalf dc = $&raised
foreach bit 4 3 2 1 0
  let raised = $high*(floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))
  alter vb{$bit} dc = $&raised
end
op
let level = 1000*i(l.xdut.xcoils.xsource.l1)
echo "core_ma_at_high = $&level"
ac lin 1 2.44g 2.44g
let level = db(2*(v(rfout) - v(vss))/v(emf))
echo "gain_db_after = $&level"
let level = level - $gain_before
echo "gain_change_db = $&level"
.endc
.end
