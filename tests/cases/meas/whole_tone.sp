one-pole tone case for meas/whole.tcl
* Run from tests/cases/meas/whole: ngspice -b ../whole_tone.sp
* Gain from the EMF to RFOUT is 2/(1 + j f/4 GHz), so gain_db at 2.44 GHz is
* 20*log10(4/sqrt(1 + 0.61^2)) = 10.6673 dB.

vsrc src_emf 0 sin(0 10m 2.44g)
rsrc src_emf rfin 50
rterm rfin 0 50
ebuf buf 0 rfin 0 4
rpole buf rfout 100
cpole rfout 0 397.887357729738f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 6n
linearize v(src_emf) v(rfout)
let cut-tstart = 2n
let cut-tstop = 6n
cutout v(src_emf) v(rfout)
wrdata tone.txt v(src_emf) v(rfout)
.endc
.end
