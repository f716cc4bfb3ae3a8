* Knivel S-parameters from 0.1 to 20 GHz, after the trim search
.include $ROOT/spice/coil.spice
.include $ROOT/spice/knivel_analog.spice
.include $ROOT/benches/fixture.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrepsense vdd vddrep 0
vreference vdd vrefsource dc 0.5
rreference vrefsource vref 1k

* TRIM CODE SOURCES
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vhalf half 0 0

* COMPARATOR CLOCK
vclock clocksource 0 pulse(0 {vdd} 50n 1n 1n 48n 100n)
rclock clocksource cmpclk 50

* PORTS AND DEVICE UNDER TEST
vport1 port 0 dc 0 ac 1 portnum 1 z0 50
xinput port rfin board_input
xdut vdd 0 vddrep rfin rfout vref b4 b3 b2 b1 b0 half cmpclk cmp knivel_analog
xmixer rfout mixer_input
cport2 rfout p2 100p
vport2 p2 0 dc 0 portnum 2 z0 50

.include $ROOT/benches/search.spice

.control
echo "code = $code"
set wr_singlescale
set wr_vecnames
sp lin 1991 0.1g 20g
wrdata sparams.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
