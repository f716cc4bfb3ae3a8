* Knivel whole circuit: supply ramp, calibration by the synthesised logic, then a 2.44 GHz tone
.include $ROOT/spice/coil.spice
.include $ROOT/spice/knivel_analog.spice
.include $ROOT/spice/knivel.spice
.include $ROOT/build/rtl/knivel_sar.spice
.include $ROOT/benches/fixture.spice

* SUPPLY RAMP AND REFERENCE
vdd vdd 0 pwl(0 0 1u {vdd})
vreference vdd vrefsource dc 0.5
rreference vrefsource vref 1k

* CLOCK AND EARLY RESET RELEASE
vclock clocksource 0 pulse(0 {vdd} 1.05u 1n 1n 49n 100n)
rclock clocksource clk 50
vreset resetsource 0 pwl(0 0 1.2u 0 1.201u {vdd})
rreset resetsource rst_n 50

* TONE AT -36 DBM AVAILABLE, FROM 7.3 US
vsource src_emf 0 dc 0 sin(0 10m 2.44g 7.3u)
rsource src_emf port 50
xinput port rfin board_input
xdut vdd 0 rfin rfout vref clk rst_n done trim4 trim3 trim2 trim1 trim0 knivel
xmixer rfout mixer_input

.save v(vdd) v(clk) v(rst_n) v(done) v(src_emf) v(rfout) v(vref) i(vdd)
.save v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.half)
.save v(xdut.xanalog.rep) v(xdut.xanalog.xsource.mid)
.save @r.xdut.xanalog.xreplica.xrrep.x0.rbody[i]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A fixed maximum step keeps the calibration coarse, while the tone sets its own steps.
tran 10p 7.32u 0 2n
let supply = v(vdd)[length(v(vdd)) - 1]
let threshold = supply/2
meas tran done_time when v(done)=$&threshold rise=1
wrdata edges.txt v(clk) v(rst_n) v(done)

* SETTLED STATE
* DONE must come by 5.2 us, so that the current window starts 1 us after it.
if done_time < 5.2u
  meas tran idd_average avg i(vdd) from=6.2u to=7.2u
  meas tran core_average avg v(xdut.xanalog.xsource.mid) from=6.2u to=7.2u
  meas tran replica_average avg @r.xdut.xanalog.xreplica.xrrep.x0.rbody[i] from=6.2u to=7.2u
  meas tran drop_average avg v(vdd)-v(xdut.xanalog.rep) from=6.2u to=7.2u
  meas tran reference_average avg v(vdd)-v(vref) from=6.2u to=7.2u
  let idd_ma = -1000*idd_average
  let core = core_average/(2*pi*2.44e9*0.8e-9/10)
  let rrep = drop_average/replica_average
  let current_error_pct = 100*(core/(8*reference_average/rrep) - 1)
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
let cut-tstart = 7.31u
let cut-tstop = 7.32u
cutout v(src_emf) v(rfout)
wrdata tone.txt v(src_emf) v(rfout)
.endc
.end
