* Knivel core current against its gate voltage at the trimmed code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/coil.spice

* SUPPLY AND TRIMMED CODE WITH HALF
.param code = $CODE
vdd vdd 0 {vdd}
vrepsense vdd vddrep 0
vreference vdd vref dc 0.5
vb4 b4 0 {vdd*floor(code/16)}
vb3 b3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb2 b2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vhalf half 0 {vdd}

* CORE WITH ITS COILS
* Mode 00, every through island on and every dump island off. M1 carries the same current in
* every mode, so the sweep serves all four.
xcore rfg src out vdd vddrep 0 b0 b1 b2 b3 b4 half vbias vcas rep vdd vcas1
+ vdd vdd vdd 0 0 0 vref force force miller drive knivel_core
xcoils src out vdd coilreturn knivel_coils
vcore coilreturn 0 0

* The gate source sits on top of VBIAS, so the sweep is centred on the trimmed bias.
vgate rfg vbias dc 0

.control
set wr_singlescale
set wr_vecnames
dc vgate -60m 60m 5m
wrdata gate.txt v(rfg) v(src) i(vcore)
.endc
.end
