lossy two-port case for meas/sp.tcl
* Run from tests/cases/meas/sp: ngspice -b ../two_port.sp
* S11 rises with frequency, so its worst in the band is at 2.48 GHz and the points
* above the band are worse still. The shunt resistor stands in for the gain mode: it is
* 200, 240, 280 and 320 ohm for sparams_00.txt to sparams_11.txt, and twice that for the
* sparams_ground files. The log lists S11 in dB, |S11| and mu at every point of each file.

v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
cin in shunt 0.5p
rin shunt 0 30
rseries in mid 20
lseries mid out 2n
rshunt out 0 200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=8
let step = 0
foreach mode 00 01 10 11
  foreach factor 1 2
    let shunt = (200 + 40*step)*$factor
    set file = sparams
    if $factor = 2
      set file = sparams_ground
    end
    alter rshunt = $&shunt
    sp lin 17 2.36g 2.52g
    let s11_db = db(s_1_1)
    let s11_magnitude = mag(s_1_1)
    let delta = s_1_1*s_2_2 - s_1_2*s_2_1
    let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
    echo "$file $mode"
    print frequency s11_db s11_magnitude real(mu)
    wrdata {$file}_{$mode}.txt s_1_1 s_2_1 s_1_2 s_2_2
  end
  let step = step + 1
end
.endc
.end
