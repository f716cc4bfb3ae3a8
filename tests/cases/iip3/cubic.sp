two-tone case for meas/iip3.tcl
* Run in a folder with the project's .spiceinit: ngspice -b cubic.sp
* RFOUT is 1 + 5 x - 16.6667 x^3 of the EMF x. Two tones of amplitude A give a fundamental of
* 5 A - (9/4) 16.6667 A^3 and products at 2f1-f2 and 2f2-f1 of (3/4) 16.6667 A^3, so the
* intercept lies at A^2 = (4/3) 5/16.6667 = 0.4 V^2, which is 0.4/(8*50) W = 0 dBm.

vtone1 emf middle dc 0 sin(0 0 2.440g)
vtone2 middle 0 dc 0 sin(0 0 2.445g)
rsource emf port 50
rload port 0 50
bcubic rfout 0 v = 1 + 10*v(port) - 133.333333333*v(port)*v(port)*v(port)

.control
set wr_singlescale
set wr_vecnames
save v(emf) v(rfout)
set index = 1
foreach power -35 -30 -25
  let amplitude = sqrt(400*10^($power/10 - 3))
  alter @vtone1[sin] = [ 0 $&amplitude 2.440g ]
  alter @vtone2[sin] = [ 0 $&amplitude 2.445g ]
  tran 10p 250n 50n 2p
  linearize v(emf) v(rfout)
  wrdata tones{$index}.txt v(emf) v(rfout)
  let level = $index + 1
  set index = "$&level"
  destroy all
end
.endc
.end
