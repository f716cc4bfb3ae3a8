* Knivel model noise without its own sources and with each unit source alone
.include $SIGNOFF_HEADER
.include $ROOT/benches/fixture.spice

* MODELS
.model lna_floor knivel $PARAMETERS en=0 in=0
.model lna_voltage knivel $PARAMETERS en=1n in=0
.model lna_current knivel $PARAMETERS en=0 in=1p

* THREE FIXTURES
vdd supply 0 {vdd}
vfloor floor_emf 0 dc 0 ac 1
rfloor floor_emf floor_port 50 noisy=0
xfloor_package supply supply floor_vdd floor_vddrep floor_vss package
xfloor_input floor_port floor_rfin floor_vss board_input
nfloor floor_rfin floor_rfout floor_vdd floor_vss lna_floor
xfloor_mixer floor_rfout floor_vss mixer_input

vvoltage voltage_emf 0 dc 0 ac 1
rvoltage voltage_emf voltage_port 50 noisy=0
xvoltage_package supply supply voltage_vdd voltage_vddrep voltage_vss package
xvoltage_input voltage_port voltage_rfin voltage_vss board_input
nvoltage voltage_rfin voltage_rfout voltage_vdd voltage_vss lna_voltage
xvoltage_mixer voltage_rfout voltage_vss mixer_input

vcurrent current_emf 0 dc 0 ac 1
rcurrent current_emf current_port 50 noisy=0
xcurrent_package supply supply current_vdd current_vddrep current_vss package
xcurrent_input current_port current_rfin current_vss board_input
ncurrent current_rfin current_rfout current_vdd current_vss lna_current
xcurrent_mixer current_rfout current_vss mixer_input

.control
pre_osdi knivel.osdi
set wr_singlescale
set wr_vecnames
noise v(floor_rfout) vfloor lin 3 2.40g 2.48g
setplot previous
wrdata noise_floor.txt inoise_spectrum
noise v(voltage_rfout) vvoltage lin 3 2.40g 2.48g
setplot previous
wrdata noise_voltage.txt inoise_spectrum
noise v(current_rfout) vcurrent lin 3 2.40g 2.48g
setplot previous
wrdata noise_current.txt inoise_spectrum
.endc
.end
