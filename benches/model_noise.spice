* Knivel model noise without its own sources and with each unit source alone
.include $SIGNOFF_HEADER
.include $ROOT/benches/fixture.spice

* MODELS
.model lna_floor knivel $PARAMETERS en=0 in=0
.model lna_voltage knivel $PARAMETERS en=1n in=0
.model lna_current knivel $PARAMETERS en=0 in=1p

* THREE FIXTURES
vdd vdd 0 {vdd}
vfloor floor_emf 0 dc 0 ac 1
rfloor floor_emf floor_port 50 noisy=0
xfloor_input floor_port floor_rfin board_input
nfloor floor_rfin floor_rfout vdd 0 lna_floor
xfloor_mixer floor_rfout mixer_input

vvoltage voltage_emf 0 dc 0 ac 1
rvoltage voltage_emf voltage_port 50 noisy=0
xvoltage_input voltage_port voltage_rfin board_input
nvoltage voltage_rfin voltage_rfout vdd 0 lna_voltage
xvoltage_mixer voltage_rfout mixer_input

vcurrent current_emf 0 dc 0 ac 1
rcurrent current_emf current_port 50 noisy=0
xcurrent_input current_port current_rfin board_input
ncurrent current_rfin current_rfout vdd 0 lna_current
xcurrent_mixer current_rfout mixer_input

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
