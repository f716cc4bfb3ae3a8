* Knivel reference loop gain by voltage and current injection at vloop, at the corner's supply and at the supply ends
.include $ROOT/spice/coil.spice
.include $ROOT/spice/knivel_analog.spice
.include $ROOT/benches/fixture.spice

* DEVICE UNDER TEST
xinput 0 rfin vss board_input
xdut vdd vss vddrep rfin rfout vref b4 b3 b2 b1 b0 half cmpclk cmp
+ through4 through2 through1 dump4 dump2 dump1 knivel_analog
xmixer rfout vss mixer_input

* CURRENT INJECTION
* The OTA's gate no longer loads FORCE lightly above some 100 MHz, where voltage injection alone
* reads a loop gain that rises back through 0 dB. The current injection into SENSE corrects it,
* and reaches that node inside the analog level by its flattened name.
iinject 0 xdut.sense dc 0 ac 0

.include $ROOT/benches/sources.spice

.control
op
let level = v(supply)
set supply = "$&level"
set least = 1e30
set valid = 1
set first = 1

* LOOP GAIN AT EACH SUPPLY
* VREF follows the supply through vreference. The code stays 0, since the reference does not use it.
foreach level $supply 1.62 1.98
  let distance = abs($level - $supply)
  if $first eq 0 and distance < 1e-3
    continue
  end
  set corner = $first
  set first = 0
  alter vdd dc = $level
  alter vdone dc = $level
  op
  alter @v.xdut.vloop[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 20 1k 1g
  let voltage = -v(xdut.force)/v(xdut.sense)
  set voltage_plot = "$curplot"
  alter @v.xdut.vloop[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 20 1k 1g
  let current = -i(v.xdut.vloop)/(i(v.xdut.vloop) + 1)
  let voltage = {$voltage_plot}.voltage
  * MIDDLEBROOK
  let loopgain = (voltage*current - 1)/(voltage + current + 2)
  let magnitude = db(loopgain)
  let phase = 180/pi*cph(loopgain)

  * A loop gain that starts below 0 dB, never falls through it, or crosses it again has no margin.
  let points = length(magnitude)
  let crossings = 0
  let index = 1
  while index < points
    if magnitude[index] le 0 and magnitude[index - 1] gt 0
      let crossings = crossings + 1
    end
    if magnitude[index] gt 0 and magnitude[index - 1] le 0
      let crossings = crossings + 1
    end
    let index = index + 1
  end
  let dc_db = magnitude[0]
  if crossings ne 1 or dc_db le 0
    echo "At $level V the loop gain crosses 0 dB $&crossings times from $&dc_db dB at 1 kHz"
    set valid = 0
  else
    meas ac unity when magnitude=0
    meas ac phase_unity find phase when magnitude=0
    let margin = 180 + phase_unity
    let unity_mhz = unity/1e6
    echo "At $level V: dc gain $&dc_db dB, unity gain $&unity_mhz MHz, phase margin $&margin deg"
    if margin < $least
      set least = "$&margin"
    end
    if $corner eq 1
      set unity_gain = "$&unity_mhz"
      set dc_gain = "$&dc_db"
    end
  end
  destroy all
end

if $valid eq 1
  echo "phase_margin_deg = $least"
  echo "unity_gain_mhz = $unity_gain"
  echo "dc_gain_db = $dc_gain"
else
  echo "No phase margin is printed, because a loop gain crosses 0 dB other than once"
end
.endc
.end
