* Knivel drawn core alone: core to replica current ratio at a fixed code
.include $ROOT/spice/coil.spice

* SUPPLY AND CODE 16 WITH HALF
vdd vdd 0 {vdd}
vrepsense vdd vddrep 0
vreference vdd vref dc 0.5
vb4 b4 0 {vdd}
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vhalf half 0 {vdd}

* CORE WITH ITS COILS AT GAIN MODE 00
* DRAIN3 returns to VDD, and VCAS1 is held by its own stack alone.
xcore rfg src out vdd vddrep 0 b0 b1 b2 b3 b4 half vbias vcas rep vdd vcas1
+ vdd vdd vdd 0 0 0 vref force force miller drive knivel_core
xcoils src out vdd 0 knivel_coils

.control
op
let core_ratio = i(l.xcoils.xsource.l1)/i(vrepsense)
echo "core_ratio = $&core_ratio"
.endc
.end
