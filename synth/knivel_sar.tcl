yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
set liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output [file join $root build rtl]
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}

# Keep abc's scratch path short, since abc hangs where TMPDIR is long.
set env(TMPDIR) /tmp

file mkdir $output

# READ
read_liberty -lib $liberty
read_slang [file join $root rtl knivel_sar.sv] --top knivel_sar

# MAP
synth -top knivel_sar -flatten
dfflibmap {*}$dont_use -liberty $liberty
abc {*}$dont_use -liberty $liberty
opt_clean -purge

# CLOCK DRIVER
# Feed every flop from one clkbuf_8, since the bare clock pin has a 1 ns edge and the trial shift chain then races.
iopadmap -bits -inpad sky130_fd_sc_hd__clkbuf_8 X:A w:clk

# OUTPUT DRIVERS
# Drive the comparator clock and each output with its own buffer, which also keeps half and done apart after their flops merge.
iopadmap -bits -outpad sky130_fd_sc_hd__clkbuf_2 A:X w:cmp_clk
iopadmap -bits -outpad sky130_fd_sc_hd__buf_2 A:X -ignore sky130_fd_sc_hd__clkbuf_2 X -ignore sky130_fd_sc_hd__clkbuf_8 A
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# CHECKS
check -assert
select -assert-none t:\$*
select -assert-count 1 t:sky130_fd_sc_hd__clkbuf_2
select -assert-count 1 t:sky130_fd_sc_hd__clkbuf_8
select -assert-count 7 t:sky130_fd_sc_hd__buf_2
stat -liberty $liberty

# WRITE
yosys rename -enumerate
write_json [file join $output knivel_sar.json]
write_verilog -noattr [file join $output knivel_sar.v]
