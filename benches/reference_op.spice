* Knivel reference operating point at the corner's supply (corner), 1.62 V (low) and 1.98 V (high)
.include $ROOT/spice/coil.spice
.include $ROOT/spice/knivel_analog.spice
.include $ROOT/benches/fixture.spice

* DEVICE UNDER TEST
xinput 0 rfin vss board_input
xdut vdd vss vddrep rfin rfout vref b4 b3 b2 b1 b0 half cmpclk cmp
+ through4 through2 through1 dump4 dump2 dump1 knivel_analog
xmixer rfout vss mixer_input

.include $ROOT/benches/sources.spice

.control
op
let level = v(supply)
set supply = "$&level"
set first = 1

* OPERATING POINT AT EACH SUPPLY
* VREF follows the supply through vreference. The code stays 0, since the reference does not use it.
foreach level $supply 1.62 1.98
  if $first eq 1
    set label = corner
  else
    if $level < 1.8
      set label = low
    else
      set label = high
    end
  end
  set first = 0
  alter vdd dc = $level
  alter vdone dc = $level
  op

  * OFFSET AND CURRENTS
  * Only MREG draws current from FORCE, so its drain current is the current through Rref.
  let offset = 1000*(v(xdut.force) - v(vref))
  echo "force_offset_mv_$label = $&offset"
  let reference = @m.xdut.xcore.xreference.xmreg.msky130_fd_pr__nfet_01v8[id]
  let copy = @m.xdut.xcore.xreference.xmcopy.msky130_fd_pr__nfet_01v8[id]
  let reference_ua = 1e6*reference
  let copy_ua = 1e6*copy
  let rref_kohm = (v(vdd) - v(xdut.force))/reference/1000
  echo "rref_ua_$label = $&reference_ua"
  echo "rref_kohm_$label = $&rref_kohm"
  echo "mcopy_ua_$label = $&copy_ua"

  * SATURATION MARGINS
  foreach device minref minsense mtail msink mreg mcopy
    let margin = 1000*(abs(@m.xdut.xcore.xreference.x{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xreference.x{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "{$device}_margin_mv_$label = $&margin"
  end
  foreach device mload mloadout mdrive
    let margin = 1000*(abs(@m.xdut.xcore.xreference.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xreference.x{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    echo "{$device}_margin_mv_$label = $&margin"
  end
  destroy all
end
.endc
.end
