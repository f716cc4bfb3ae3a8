v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SOURCE FOLLOWER} 300 -660 0 0 0.4 0.4 {}
T {32 fingers of 6 um at L 0.15 run near
weak inversion, whose gm keeps the follower's
and the tail's noise low at the mixer input} 630 -505 0 0 0.2 0.2 {}
T {12 of the 48 fingers of M1 at
its gate voltage, so 1 mA} 630 -345 0 0 0.2 0.2 {}
T {55 kOhm and 0.8 pF keep the noise of VBIAS,
its diode and the DAC out of the tail at 2.44 GHz,
with the corner near 3.6 MHz} -120 -200 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} 900 -660 0 0 0.4 0.4 {}
T {LNA output to gate} 1000 -555 0 0 0.2 0.2 {}
T {follower, tail and port} 1000 -395 0 0 0.2 0.2 {}
N 340 -560 420 -560 {}
N 420 -560 420 -510 {}
N 300 -480 380 -480 {}
N 420 -450 420 -400 {}
N 420 -400 420 -350 {}
N 420 -400 480 -400 {}
N 120 -400 200 -400 {}
N 200 -340 200 -320 {}
N 200 -320 280 -320 {}
N 280 -320 380 -320 {}
N 280 -260 280 -240 {}
N 280 -240 340 -240 {}
N 420 -290 420 -240 {}
N 340 -240 420 -240 {}
N 420 -240 600 -240 {}
N 420 -480 600 -480 {}
N 600 -480 600 -320 {}
N 600 -320 600 -240 {}
N 420 -320 600 -320 {}
N 920 -590 920 -570 {}
N 920 -510 920 -490 {}
N 920 -430 920 -410 {}
N 920 -350 920 -330 {}
C {devices/iopin.sym} 340 -560 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 340 -240 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 300 -480 0 0 {name=p3 lab=IN sim_pinnumber=3}
C {devices/opin.sym} 480 -400 0 0 {name=p4 lab=OUT sim_pinnumber=4}
C {devices/ipin.sym} 120 -400 0 0 {name=p5 lab=VBIAS sim_pinnumber=5}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -370 0 0 {name=RFILTER
L=49.4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 -370 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -290 0 0 {name=CFILTER model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 340 -320 0 0 {name=l14 lab=TAILGATE}
C {sky130_fd_pr/nfet_01v8.sym} 400 -480 0 0 {name=Mfollower
W=192
L=0.15
nf=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/nfet_01v8.sym} 400 -320 0 0 {name=Mtail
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
C {devices/capa.sym} 920 -540 0 0 {name=Cwire_in
value=5f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 920 -590 0 1 {name=l7 lab=IN}
C {devices/lab_pin.sym} 920 -490 0 1 {name=l8 lab=VSS}
C {devices/capa.sym} 920 -380 0 0 {name=Cwire_out
value=10f
format="@name @pinlist @value"}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l12 lab=VSS}
