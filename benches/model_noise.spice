* Knivel model noise at each noise source, without its own sources and with each unit case
.include $SIGNOFF_HEADER
.include $ROOT/benches/fixture.spice

* MODELS
.model lna_floor knivel $FLOOR
.model lna_voltage knivel $VOLTAGE
.model lna_current knivel $CURRENT
.model lna_real knivel $REAL
.model lna_imaginary knivel $IMAGINARY

* FIVE FIXTURES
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

vreal real_emf 0 dc 0 ac 1
rreal real_emf real_port 50 noisy=0
xreal_package supply supply real_vdd real_vddrep real_vss package
xreal_input real_port real_rfin real_vss board_input
nreal real_rfin real_rfout real_vdd real_vss lna_real
xreal_mixer real_rfout real_vss mixer_input

vimaginary imaginary_emf 0 dc 0 ac 1
rimaginary imaginary_emf imaginary_port 50 noisy=0
ximaginary_package supply supply imaginary_vdd imaginary_vddrep imaginary_vss package
ximaginary_input imaginary_port imaginary_rfin imaginary_vss board_input
nimaginary imaginary_rfin imaginary_rfout imaginary_vdd imaginary_vss lna_imaginary
ximaginary_mixer imaginary_rfout imaginary_vss mixer_input

.control
pre_osdi knivel.osdi
set wr_singlescale
set wr_vecnames

* NOISE SOURCES
* The same sources as the transistor runs, scaled from this fixture's own values.
op
let resistance = @rfloor[resistance]
let inductance = @l.xfloor_input.llg[inductance]
compose resistance_factors values $RESISTANCE_FACTORS
compose inductance_factors values $INDUCTANCE_FACTORS
set sources = $curplot

foreach mode 00 01 10 11
  * GAIN1 GAIN0 as the model's mode number
  let level = 2*floor($mode/10) + $mode - 10*floor($mode/10)
  foreach case floor voltage current real imaginary
    alter n{$case} mode = $&level
  end
  foreach source $SOURCES
    foreach case floor voltage current real imaginary
      let level = {$sources}.resistance*{$sources}.resistance_factors[$source]
      alter r{$case} = $&level
      let level = {$sources}.inductance*{$sources}.inductance_factors[$source]
      alter l.x{$case}_input.llg = $&level
      noise v({$case}_rfout) v{$case} lin 3 2.40g 2.48g
      setplot previous
      wrdata unit_{$case}_{$mode}_{$source}.txt inoise_spectrum
      destroy
      setplot $sources
    end
  end
end
.endc
.end
