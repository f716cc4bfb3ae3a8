* Knivel whole circuit: supply ramp, calibration by the synthesised logic, then a 2.44 GHz tone
.include $ROOT/spice/coil.spice
.include $ROOT/spice/knivel_analog.spice
.include $ROOT/spice/knivel.spice
.include $ROOT/build/rtl/knivel_sar.spice
.include $ROOT/benches/fixture.spice

* SUPPLY RAMP, PACKAGE AND REFERENCE
vdd supply 0 pwl(0 0 0.2u {vdd})
vrepsense supply repsupply 0
xpackage supply repsupply vdd vddrep vss package
vreference supply vrefsource dc 0.5
rreference vrefsource vref 1k

* CLOCK AND EARLY RESET RELEASE
vclock clocksource 0 pulse(0 {vdd} 0.25u 1n 1n 49n 100n)
rclock clocksource clk 50
vreset resetsource 0 pwl(0 0 0.32u 0 0.321u {vdd})
rreset resetsource rst_n 50

* FULL GAIN
rgain1 gain1 0 50
rgain0 gain0 0 50

* TONE AT -36 DBM AVAILABLE, FROM 6.7 US
vsource src_emf 0 dc 0 sin(0 10m 2.44g 6.7u)
rsource src_emf port 50
xinput port rfin vss board_input
xdut vdd vss vddrep rfin rfout vref clk rst_n gain1 gain0 done trim4 trim3 trim2 trim1 trim0 knivel
xmixer rfout vss mixer_input

.save v(supply) v(vdd) v(vddrep) v(clk) v(rst_n) v(done) v(src_emf) v(rfout) v(vref) i(vdd)
.save v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.half)
.save v(xdut.xanalog.rep) i(l.xdut.xanalog.xcoils.xsource.l1) i(vrepsense)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The maximum step stays under the 1 ns clock edge, and trtol is tightened from 7 to 1,
* because looser steps let the kit flops lose a bit of the search at ff.
option trtol=1
tran 10p 6.72u 0 1n
let supply = v(supply)[length(v(supply)) - 1]
let threshold = supply/2
meas tran done_time when v(done)=$&threshold rise=1
wrdata edges.txt v(clk) v(rst_n) v(done)

* SETTLED STATE
* The window opens 2 us after DONE, because the search's trial codes leave the gate of M1 off its bias,
* and Rbias with the board DC block lets it settle with a time constant of 0.55 us.
* DONE must come by 3.6 us, so that the window closes before the tone.
if done_time < 3.6u
  let window_start = done_time + 2u
  let window_stop = done_time + 3u
  meas tran idd_average avg i(vdd) from=$&window_start to=$&window_stop
  meas tran core_average avg i(l.xdut.xanalog.xcoils.xsource.l1) from=$&window_start to=$&window_stop
  meas tran replica_average avg i(vrepsense) from=$&window_start to=$&window_stop
  let drop = v(vddrep) - v(xdut.xanalog.rep)
  let reference = v(vddrep) - v(vref)
  meas tran drop_average avg drop from=$&window_start to=$&window_stop
  meas tran reference_average avg reference from=$&window_start to=$&window_stop
  let idd_ma = -1000*idd_average
  let rrep = drop_average/abs(replica_average)
  let current_error_pct = 100*(core_average/(8*reference_average/rrep) - 1)
  let bits = v(trim4)/supply*16 + v(trim3)/supply*8 + v(trim2)/supply*4 + v(trim1)/supply*2 + v(trim0)/supply
  let code = floor(bits[length(bits) - 1] + 0.5)
  echo "idd_ma = $&idd_ma"
  echo "current_error_pct = $&current_error_pct"
  echo "code = $&code"
else
  echo "DONE came at $&done_time s, too late for the settled window"
end

* TONE WINDOW
linearize v(src_emf) v(rfout)
let cut-tstart = 6.71u
let cut-tstop = 6.72u
cutout v(src_emf) v(rfout)
wrdata tone.txt v(src_emf) v(rfout)
.endc
.end
