current_design knivel_sar

# CLOCKS
create_clock -name clk -period 100 [get_ports clk]

# Make the forwarded comparator clock combinational, because OpenSTA otherwise traces its latency through the enable latch.
create_generated_clock -name comparator_clock -source [get_ports clk] -combinational -invert [get_ports cmp_clk]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
set_input_transition 1.0 [get_ports {clk rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports cmp]
set_load 0.02 [all_outputs]

# COMPARATOR DECISION
# Give the comparator 30 ns of the half period to decide, because a decision close to balance is slow.
set_input_delay -clock comparator_clock -max 30 [get_ports cmp]
set_input_delay -clock comparator_clock -min 0.5 [get_ports cmp]

# TRIM OUTPUTS
# Leave the DAC and the replica 40 ns to settle before the comparator clock edge, and hold the code 5 ns after it.
set_output_delay -clock comparator_clock -max 40 [get_ports {code[*] half done}]
set_output_delay -clock comparator_clock -min -5 [get_ports {code[*] half done}]

# GAIN STEP
# Drive the gain pins from an inv_1 whose input has the 1 ns edge of clk and rst_n. The decode
# has no register, so its delay is bounded from the gain pins to the island enables alone.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y -input_transition_rise 1.0 -input_transition_fall 1.0 [get_ports {gain[*]}]
set_max_delay 10 -from [get_ports {gain[*]}] -to [get_ports {through_enable[*] dump_enable[*]}]

# RESET
# Bound only the wire delay of rst_n, because it is asynchronous and enters through the two-flop synchroniser.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
