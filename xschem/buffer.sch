v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -450 20 -470 {lab=VDD}
N -20 -420 -40 -420 {lab=IN}
N 20 -390 20 -370 {lab=OUT}
N 20 -420 110 -420 {lab=VSS}
N 20 -230 20 -250 {lab=OUT}
N -20 -200 -40 -200 {lab=VBIAS}
N 20 -170 20 -150 {lab=VSS}
N 20 -200 110 -200 {lab=VSS}
N -250 -330 -250 -350 {lab=IN}
N -250 -270 -250 -250 {lab=VSS}
N 520 -330 520 -350 {lab=OUT}
N 520 -270 520 -250 {lab=VSS}
C {devices/iopin.sym} -560 -520 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -560 -480 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -560 -440 0 0 {name=p3 lab=IN sim_pinnumber=3}
C {devices/opin.sym} -560 -400 0 0 {name=p4 lab=OUT sim_pinnumber=4}
C {devices/ipin.sym} -560 -360 0 0 {name=p5 lab=VBIAS sim_pinnumber=5}
T {Typed out by xschem/generate/buffer.py;
edit the script, not this sheet} -640 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -420 0 0 {name=Mfollower
W=96
L=0.15
nf=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Mtail
W=36
L=0.25
nf=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {devices/capa.sym} -250 -300 0 0 {name=Cwire_in
value=5f
format="@name @pinlist @value"}
C {devices/capa.sym} 520 -300 0 0 {name=Cwire_out
value=10f
format="@name @pinlist @value"}
T {16 fingers of 6 um at L 0.15:
gain 0.75 or more into the
mixer load, 65 fF at IN} 180 -470 0 0 0.25 0.25 {}
T {12 of the 48 fingers of M1
at its gate voltage: 1 mA} 180 -230 0 0 0.25 0.25 {}
T {wire estimate,
LNA output to gate} -330 -225 0 0 0.25 0.25 {}
T {wire estimate,
follower, tail and port} 450 -225 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} -40 -420 0 0 {name=l7 lab=IN}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l8 lab=OUT}
C {devices/lab_pin.sym} 110 -420 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l10 lab=OUT}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l11 lab=VBIAS}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 110 -200 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} -250 -350 0 1 {name=l14 lab=IN}
C {devices/lab_pin.sym} -250 -250 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l16 lab=OUT}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l17 lab=VSS}
