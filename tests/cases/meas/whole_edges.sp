calibration edges case for meas/whole.tcl
* Run from tests/cases/meas/whole: ngspice -b ../whole_edges.sp
* CLK rises through 0.9 V at 40.5 ns and every 100 ns after. RST_N is released at
* 230.5 ns and DONE rises at 1345.5 ns, so 12 clock edges lie between them. DONE
* also pulses once before the release, which must not end the count.

vclk clk 0 pulse(0 1.8 40n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 230n 0 231n 1.8)
vdone done 0 pwl(0 0 60n 0 61n 1.8 80n 1.8 81n 0 1345n 0 1346n 1.8)
rclk clk 0 1k
rrst rst_n 0 1k
rdone done 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 1.5u
wrdata edges.txt v(clk) v(rst_n) v(done)
.endc
.end
