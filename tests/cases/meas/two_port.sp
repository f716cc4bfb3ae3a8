lossy two-port case for meas/sp.tcl
* Run from tests/cases/meas/sp: ngspice -b ../two_port.sp
* S11 rises with frequency, so its worst in the band is at 2.48 GHz and the points
* above the band are worse still. The log lists S11 in dB and mu at every point, first
* for sparams.txt and then for sparams_ground.txt, whose shunt resistor is doubled.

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
sp lin 17 2.36g 2.52g
let s11_db = db(s_1_1)
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
print frequency s11_db real(mu)
wrdata sparams.txt s_1_1 s_2_1 s_1_2 s_2_2
alter rshunt = 400
sp lin 17 2.36g 2.52g
let s11_magnitude = mag(s_1_1)
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
print frequency s11_magnitude real(mu)
wrdata sparams_ground.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
