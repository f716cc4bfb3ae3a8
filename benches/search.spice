* Trim search: one comparator decision a step, stepping the trim code sources
.include $ROOT/benches/sources.spice

.control
op
let level = v(supply)
set supply = "$&level"
set code = 0
set half = 0
set weight = 16
set rrep_low = 1e30
set rrep_high = 0
set step = 0
while $step < 6
  if $step < 5
    let level = $code + $weight
    set code = "$&level"
  else
    set half = 1
  end
  let level = $supply*floor($code/16)
  alter vb4 dc = $&level
  let level = $supply*(floor($code/8) - 2*floor($code/16))
  alter vb3 dc = $&level
  let level = $supply*(floor($code/4) - 2*floor($code/8))
  alter vb2 dc = $&level
  let level = $supply*(floor($code/2) - 2*floor($code/4))
  alter vb1 dc = $&level
  let level = $supply*($code - 2*floor($code/2))
  alter vb0 dc = $&level
  let level = $supply*$half
  alter vhalf dc = $&level
  tran 0.1n 15n

  * REPLICA RESISTOR CHECK
  let rrep = (v(vddrep)[0] - v(xdut.rep)[0])/i(vrepsense)[0]
  echo "rrep = $&rrep"
  if rrep < $rrep_low
    set rrep_low = "$&rrep"
  end
  if rrep > $rrep_high
    set rrep_high = "$&rrep"
  end

  * DECISION
  if $step < 5
    let decision = v(cmp)[length(v(cmp)) - 1]
    if decision < $supply/2
      let level = $code - $weight
      set code = "$&level"
    end
    let level = $weight/2
    set weight = "$&level"
  end
  let level = $step + 1
  set step = "$&level"
  destroy all
end
let level = 100*($rrep_high - $rrep_low)/$rrep_low
set rrep_change_pct = "$&level"
.endc
