* Knivel S-parameters from 0.1 to 20 GHz in each gain mode, after the trim search
.include $ROOT/spice/coil.spice
.include $ROOT/spice/knivel_analog.spice
.include $ROOT/benches/fixture.spice

* PORTS AND DEVICE UNDER TEST
vport1 port 0 dc 0 ac 1 portnum 1 z0 50
xinput port rfin vss board_input
xdut vdd vss vddrep rfin rfout vref b4 b3 b2 b1 b0 half cmpclk cmp
+ through4 through2 through1 dump4 dump2 dump1 knivel_analog
xmixer rfout vss mixer_input
cport2 rfout p2 100p
vport2 p2 vss dc 0 portnum 2 z0 50

.include $ROOT/benches/search.spice

.control
echo "code = $code"
set wr_singlescale
set wr_vecnames

* EVERY MODE, IN THE PACKAGE AND WITH A POORER GROUND
* The paddle's downbonds are doubled for the stability margin, after the same search.
let downbond = @l.xpackage.lvss[inductance]
foreach mode 00 01 10 11
  let level = $supply*floor($mode/10)
  alter vgain1 dc = $&level
  let level = $supply*($mode - 10*floor($mode/10))
  alter vgain0 dc = $&level
  alter l.xpackage.lvss = $&downbond
  sp lin 1991 0.1g 20g
  wrdata sparams_{$mode}.txt s_1_1 s_2_1 s_1_2 s_2_2
  alter l.xpackage.lvss = 0.2n
  sp lin 1991 0.1g 20g
  wrdata sparams_ground_{$mode}.txt s_1_1 s_2_1 s_1_2 s_2_2
end
.endc
.end
