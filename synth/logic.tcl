yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
set liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output [file join $root build rtl]
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}

# TOPS
# Sources and buffer counts of each top, which is named after -- on the yosys command line.
set tops {
    knivel_sar  {sources {knivel_sar.sv knivel_gain.sv} clkbuf_8 1 clkbuf_2 1 buf_2 13}
    knivel_gain {sources {knivel_gain.sv}               clkbuf_8 0 clkbuf_2 0 buf_2 6}
}
if {[llength $argv] != 1 || ![dict exists $tops [lindex $argv 0]]} {
    error "usage: yosys -c synth/logic.tcl -- TOP, where TOP is one of [join [dict keys $tops] {, }]"
}
set top [lindex $argv 0]
set settings [dict get $tops $top]

# Keep abc's scratch path short, since abc hangs where TMPDIR is long.
set env(TMPDIR) /tmp

file mkdir $output

# READ
read_liberty -lib $liberty
read_slang {*}[lmap source [dict get $settings sources] {file join $root rtl $source}] --top $top

# MAP
synth -top $top -flatten
dfflibmap {*}$dont_use -liberty $liberty
abc {*}$dont_use -liberty $liberty
opt_clean -purge

# CLOCK DRIVER
# Feed every flop from one clkbuf_8, since the bare clock pin has a 1 ns edge and the trial shift chain then races.
if {[dict get $settings clkbuf_8] > 0} {
    iopadmap -bits -inpad sky130_fd_sc_hd__clkbuf_8 X:A w:clk
}

# OUTPUT DRIVERS
# Drive the comparator clock and each output with its own buffer, which also keeps half and done apart after their flops merge.
if {[dict get $settings clkbuf_2] > 0} {
    iopadmap -bits -outpad sky130_fd_sc_hd__clkbuf_2 A:X w:cmp_clk
}
iopadmap -bits -outpad sky130_fd_sc_hd__buf_2 A:X -ignore sky130_fd_sc_hd__clkbuf_2 X -ignore sky130_fd_sc_hd__clkbuf_8 A
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# CHECKS
check -assert
select -assert-none t:\$*
foreach cell {clkbuf_2 clkbuf_8 buf_2} {
    select -assert-count [dict get $settings $cell] t:sky130_fd_sc_hd__$cell
}
stat -liberty $liberty

# WRITE
yosys rename -enumerate
write_json [file join $output $top.json]
write_verilog -noattr [file join $output $top.v]
