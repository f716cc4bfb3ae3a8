* Knivel Verilog-A model in the board and mixer fixture: gain, S11 and noise in each gain mode
.include $SIGNOFF_HEADER
.include $ROOT/benches/fixture.spice

.model lna knivel $PARAMETERS

* SOURCE AND MODEL
vdd supply 0 {vdd}
xpackage supply supply vdd vddrep vss package
vsource emf 0 dc 0 ac 1
rsource emf port 50 noisy=0
xinput port rfin vss board_input
nlna rfin rfout vdd vss lna
xmixer rfout vss mixer_input

* PORTS AND MODEL
vsp_vdd sp_supply 0 {vdd}
xsp_package sp_supply sp_supply sp_vdd sp_vddrep sp_vss package
vport1 sp_port 0 dc 0 ac 1 portnum 1 z0 50
xsp_input sp_port sp_rfin sp_vss board_input
nsp sp_rfin sp_rfout sp_vdd sp_vss lna
xsp_mixer sp_rfout sp_vss mixer_input
cport2 sp_rfout sp_p2 100p
vport2 sp_p2 sp_vss dc 0 portnum 2 z0 50

.control
pre_osdi knivel.osdi
set wr_singlescale
set wr_vecnames

op
let supply_current = -i(vdd)
echo "idd = $&supply_current"

foreach mode 00 01 10 11
  * GAIN1 GAIN0 as the model's mode number
  let level = 2*floor($mode/10) + $mode - 10*floor($mode/10)
  alter nlna mode = $&level
  alter nsp mode = $&level

  ac lin 201 1.5g 3.5g
  wrdata model_band_{$mode}.txt v(emf) v(rfin) v(rfout)
  destroy

  sp lin 9 2.40g 2.48g
  wrdata model_sparams_{$mode}.txt s_1_1
  destroy

  noise v(rfout) vsource lin 3 2.40g 2.48g
  setplot previous
  wrdata model_noise_{$mode}.txt inoise_spectrum
  destroy
end
.endc
.end
