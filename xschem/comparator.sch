v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -730 -510 -730 -490 {lab=clock_n}
N -770 -540 -790 -540 {lab=CLK}
N -730 -570 -730 -590 {lab=VDD}
N -730 -540 -640 -540 {lab=VDD}
N -730 -410 -730 -430 {lab=clock_n}
N -770 -380 -790 -380 {lab=CLK}
N -730 -350 -730 -330 {lab=VSS}
N -730 -380 -640 -380 {lab=VSS}
N -450 -510 -450 -490 {lab=clock}
N -490 -540 -510 -540 {lab=clock_n}
N -450 -570 -450 -590 {lab=VDD}
N -450 -540 -360 -540 {lab=VDD}
N -450 -410 -450 -430 {lab=clock}
N -490 -380 -510 -380 {lab=clock_n}
N -450 -350 -450 -330 {lab=VSS}
N -450 -380 -360 -380 {lab=VSS}
N 20 -670 20 -650 {lab=latch_p}
N -20 -700 -40 -700 {lab=clock}
N 20 -730 20 -750 {lab=VDD}
N 20 -700 110 -700 {lab=VDD}
N 290 -670 290 -650 {lab=latch_p}
N 250 -700 230 -700 {lab=latch_n}
N 290 -730 290 -750 {lab=VDD}
N 290 -700 380 -700 {lab=VDD}
N 580 -670 580 -650 {lab=latch_n}
N 620 -700 640 -700 {lab=latch_p}
N 580 -730 580 -750 {lab=VDD}
N 580 -700 490 -700 {lab=VDD}
N 850 -670 850 -650 {lab=latch_n}
N 890 -700 910 -700 {lab=clock}
N 850 -730 850 -750 {lab=VDD}
N 850 -700 760 -700 {lab=VDD}
N 20 -510 20 -490 {lab=drain_p}
N -20 -540 -40 -540 {lab=clock}
N 20 -570 20 -590 {lab=VDD}
N 20 -540 110 -540 {lab=VDD}
N 290 -570 290 -590 {lab=latch_p}
N 250 -540 230 -540 {lab=latch_n}
N 290 -510 290 -490 {lab=drain_p}
N 290 -540 380 -540 {lab=VSS}
N 580 -570 580 -590 {lab=latch_n}
N 620 -540 640 -540 {lab=latch_p}
N 580 -510 580 -490 {lab=drain_n}
N 580 -540 490 -540 {lab=VSS}
N 850 -510 850 -490 {lab=drain_n}
N 890 -540 910 -540 {lab=clock}
N 850 -570 850 -590 {lab=VDD}
N 850 -540 760 -540 {lab=VDD}
N 290 -410 290 -430 {lab=drain_p}
N 250 -380 230 -380 {lab=INP}
N 290 -350 290 -330 {lab=tail}
N 290 -380 380 -380 {lab=VSS}
N 580 -410 580 -430 {lab=drain_n}
N 620 -380 640 -380 {lab=INN}
N 580 -350 580 -330 {lab=tail}
N 580 -380 490 -380 {lab=VSS}
N 455 -250 455 -270 {lab=tail}
N 415 -220 395 -220 {lab=clock}
N 455 -190 455 -170 {lab=VSS}
N 455 -220 545 -220 {lab=VSS}
N 1220 -670 1220 -650 {lab=set}
N 1180 -700 1160 -700 {lab=latch_p}
N 1220 -730 1220 -750 {lab=VDD}
N 1220 -700 1310 -700 {lab=VDD}
N 1220 -570 1220 -590 {lab=set}
N 1180 -540 1160 -540 {lab=latch_p}
N 1220 -510 1220 -490 {lab=VSS}
N 1220 -540 1310 -540 {lab=VSS}
N 1220 -350 1220 -330 {lab=reset}
N 1180 -380 1160 -380 {lab=latch_n}
N 1220 -410 1220 -430 {lab=VDD}
N 1220 -380 1310 -380 {lab=VDD}
N 1220 -250 1220 -270 {lab=reset}
N 1180 -220 1160 -220 {lab=latch_n}
N 1220 -190 1220 -170 {lab=VSS}
N 1220 -220 1310 -220 {lab=VSS}
N 1570 -670 1570 -650 {lab=hold_stack}
N 1530 -700 1510 -700 {lab=reset}
N 1570 -730 1570 -750 {lab=VDD}
N 1570 -700 1660 -700 {lab=VDD}
N 1570 -510 1570 -490 {lab=hold}
N 1530 -540 1510 -540 {lab=hold_n}
N 1570 -570 1570 -590 {lab=hold_stack}
N 1570 -540 1660 -540 {lab=VDD}
N 1570 -410 1570 -430 {lab=hold}
N 1530 -380 1510 -380 {lab=reset}
N 1570 -350 1570 -330 {lab=VSS}
N 1570 -380 1660 -380 {lab=VSS}
N 1570 -250 1570 -270 {lab=hold}
N 1530 -220 1510 -220 {lab=hold_n}
N 1570 -190 1570 -170 {lab=VSS}
N 1570 -220 1660 -220 {lab=VSS}
N 1890 -670 1890 -650 {lab=hold_n_stack}
N 1850 -700 1830 -700 {lab=set}
N 1890 -730 1890 -750 {lab=VDD}
N 1890 -700 1980 -700 {lab=VDD}
N 1890 -510 1890 -490 {lab=hold_n}
N 1850 -540 1830 -540 {lab=hold}
N 1890 -570 1890 -590 {lab=hold_n_stack}
N 1890 -540 1980 -540 {lab=VDD}
N 1890 -410 1890 -430 {lab=hold_n}
N 1850 -380 1830 -380 {lab=set}
N 1890 -350 1890 -330 {lab=VSS}
N 1890 -380 1980 -380 {lab=VSS}
N 1890 -250 1890 -270 {lab=hold_n}
N 1850 -220 1830 -220 {lab=hold}
N 1890 -190 1890 -170 {lab=VSS}
N 1890 -220 1980 -220 {lab=VSS}
N 2220 -510 2220 -490 {lab=OUT}
N 2180 -540 2160 -540 {lab=hold_n}
N 2220 -570 2220 -590 {lab=VDD}
N 2220 -540 2310 -540 {lab=VDD}
N 2220 -410 2220 -430 {lab=OUT}
N 2180 -380 2160 -380 {lab=hold_n}
N 2220 -350 2220 -330 {lab=VSS}
N 2220 -380 2310 -380 {lab=VSS}
C {devices/iopin.sym} -1050 -700 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} -1050 -660 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} -1050 -620 0 0 {name=p3 lab=CLK sim_pinnumber=3}
C {devices/ipin.sym} -1050 -580 0 0 {name=p4 lab=INP sim_pinnumber=4}
C {devices/ipin.sym} -1050 -540 0 0 {name=p5 lab=INN sim_pinnumber=5}
C {devices/opin.sym} -1050 -500 0 0 {name=p6 lab=OUT sim_pinnumber=6}
T {Typed out by xschem/generate/comparator.py;
edit the script, not this sheet} -1130 -860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -750 -540 0 0 {name=Mclock_p1
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/nfet_01v8.sym} -750 -380 0 0 {name=Mclock_n1
W=0.5
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/pfet_01v8.sym} -470 -540 0 0 {name=Mclock_p2
W=2
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/nfet_01v8.sym} -470 -380 0 0 {name=Mclock_n2
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
T {clock buffer: one small gate
on CLK, sharp edges for
the tail and the resets} -800 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=Mprecharge_latch_p
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/pfet_01v8.sym} 270 -700 0 0 {name=Mcross_p
W=4
L=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 1 {name=Mcross_n
W=4
L=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/pfet_01v8.sym} 870 -700 0 1 {name=Mprecharge_latch_n
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/pfet_01v8.sym} 0 -540 0 0 {name=Mprecharge_drain_p
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/nfet_01v8.sym} 270 -540 0 0 {name=Mregen_p
W=4
L=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/nfet_01v8.sym} 600 -540 0 1 {name=Mregen_n
W=4
L=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/pfet_01v8.sym} 870 -540 0 1 {name=Mprecharge_drain_n
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/nfet_01v8.sym} 270 -380 0 0 {name=Minput_p
W=40
L=0.5
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/nfet_01v8.sym} 600 -380 0 1 {name=Minput_n
W=40
L=0.5
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/nfet_01v8.sym} 435 -220 0 0 {name=Mtail
W=1
L=0.3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
T {resets at minimum size,
the precharge lasts 50 ns} -60 -860 0 0 0.25 0.25 {}
T {latch pairs 2 um2 each, their offset
is divided by the input pair gain} 300 -860 0 0 0.25 0.25 {}
T {input pair 20 um2 each
for 1.2 mV offset sigma} 100 -130 0 0 0.25 0.25 {}
T {weak tail: decisions in 1.2 to
2.8 ns, less kickback and droop} 520 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=Mset_p
W=0.42
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -540 0 0 {name=Mset_n
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -380 0 0 {name=Mreset_p
W=0.42
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -220 0 0 {name=Mreset_n
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
T {equal loads on latch_p and latch_n
whatever is held; low threshold so
the common droop does not trip them} 1080 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -700 0 0 {name=Mhold_p1
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -540 0 0 {name=Mhold_p2
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -380 0 0 {name=Mhold_n1
W=0.5
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -220 0 0 {name=Mhold_n2
W=0.5
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/pfet_01v8.sym} 1870 -700 0 0 {name=Mhold_n_p1
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/pfet_01v8.sym} 1870 -540 0 0 {name=Mhold_n_p2
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/nfet_01v8.sym} 1870 -380 0 0 {name=Mhold_n_n1
W=0.5
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/nfet_01v8.sym} 1870 -220 0 0 {name=Mhold_n_n2
W=0.5
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
T {NOR set-reset latch, logic sizes;
holds while set and reset are low} 1530 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -540 0 0 {name=Mout_p
W=2
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -380 0 0 {name=Mout_n
W=1
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps nrd=@nrd nrs=@nrs sa=@sa sb=@sb sd=@sd"}
T {output inverter
drives the logic} 2180 -300 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -730 -490 0 1 {name=l7 lab=clock_n}
C {devices/lab_pin.sym} -790 -540 0 0 {name=l8 lab=CLK}
C {devices/lab_pin.sym} -730 -590 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -640 -540 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} -730 -430 0 1 {name=l11 lab=clock_n}
C {devices/lab_pin.sym} -790 -380 0 0 {name=l12 lab=CLK}
C {devices/lab_pin.sym} -730 -330 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} -640 -380 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -450 -490 0 1 {name=l15 lab=clock}
C {devices/lab_pin.sym} -510 -540 0 0 {name=l16 lab=clock_n}
C {devices/lab_pin.sym} -450 -590 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -360 -540 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} -450 -430 0 1 {name=l19 lab=clock}
C {devices/lab_pin.sym} -510 -380 0 0 {name=l20 lab=clock_n}
C {devices/lab_pin.sym} -450 -330 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} -360 -380 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l23 lab=latch_p}
C {devices/lab_pin.sym} -40 -700 0 0 {name=l24 lab=clock}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 110 -700 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 290 -650 0 1 {name=l27 lab=latch_p}
C {devices/lab_pin.sym} 230 -700 0 0 {name=l28 lab=latch_n}
C {devices/lab_pin.sym} 290 -750 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 380 -700 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 580 -650 0 0 {name=l31 lab=latch_n}
C {devices/lab_pin.sym} 640 -700 0 1 {name=l32 lab=latch_p}
C {devices/lab_pin.sym} 580 -750 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 490 -700 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 850 -650 0 0 {name=l35 lab=latch_n}
C {devices/lab_pin.sym} 910 -700 0 1 {name=l36 lab=clock}
C {devices/lab_pin.sym} 850 -750 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 760 -700 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l39 lab=drain_p}
C {devices/lab_pin.sym} -40 -540 0 0 {name=l40 lab=clock}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 110 -540 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 290 -590 0 1 {name=l43 lab=latch_p}
C {devices/lab_pin.sym} 230 -540 0 0 {name=l44 lab=latch_n}
C {devices/lab_pin.sym} 290 -490 0 1 {name=l45 lab=drain_p}
C {devices/lab_pin.sym} 380 -540 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 580 -590 0 0 {name=l47 lab=latch_n}
C {devices/lab_pin.sym} 640 -540 0 1 {name=l48 lab=latch_p}
C {devices/lab_pin.sym} 580 -490 0 0 {name=l49 lab=drain_n}
C {devices/lab_pin.sym} 490 -540 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 850 -490 0 0 {name=l51 lab=drain_n}
C {devices/lab_pin.sym} 910 -540 0 1 {name=l52 lab=clock}
C {devices/lab_pin.sym} 850 -590 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 760 -540 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 290 -430 0 1 {name=l55 lab=drain_p}
C {devices/lab_pin.sym} 230 -380 0 0 {name=l56 lab=INP}
C {devices/lab_pin.sym} 290 -330 0 1 {name=l57 lab=tail}
C {devices/lab_pin.sym} 380 -380 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 580 -430 0 0 {name=l59 lab=drain_n}
C {devices/lab_pin.sym} 640 -380 0 1 {name=l60 lab=INN}
C {devices/lab_pin.sym} 580 -330 0 0 {name=l61 lab=tail}
C {devices/lab_pin.sym} 490 -380 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 455 -270 0 1 {name=l63 lab=tail}
C {devices/lab_pin.sym} 395 -220 0 0 {name=l64 lab=clock}
C {devices/lab_pin.sym} 455 -170 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 545 -220 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1220 -650 0 1 {name=l67 lab=set}
C {devices/lab_pin.sym} 1160 -700 0 0 {name=l68 lab=latch_p}
C {devices/lab_pin.sym} 1220 -750 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1310 -700 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 1220 -590 0 1 {name=l71 lab=set}
C {devices/lab_pin.sym} 1160 -540 0 0 {name=l72 lab=latch_p}
C {devices/lab_pin.sym} 1220 -490 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1310 -540 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l75 lab=reset}
C {devices/lab_pin.sym} 1160 -380 0 0 {name=l76 lab=latch_n}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1310 -380 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l79 lab=reset}
C {devices/lab_pin.sym} 1160 -220 0 0 {name=l80 lab=latch_n}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1310 -220 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1570 -650 0 1 {name=l83 lab=hold_stack}
C {devices/lab_pin.sym} 1510 -700 0 0 {name=l84 lab=reset}
C {devices/lab_pin.sym} 1570 -750 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1660 -700 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 1570 -490 0 1 {name=l87 lab=hold}
C {devices/lab_pin.sym} 1510 -540 0 0 {name=l88 lab=hold_n}
C {devices/lab_pin.sym} 1570 -590 0 1 {name=l89 lab=hold_stack}
C {devices/lab_pin.sym} 1660 -540 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 1570 -430 0 1 {name=l91 lab=hold}
C {devices/lab_pin.sym} 1510 -380 0 0 {name=l92 lab=reset}
C {devices/lab_pin.sym} 1570 -330 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1660 -380 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1570 -270 0 1 {name=l95 lab=hold}
C {devices/lab_pin.sym} 1510 -220 0 0 {name=l96 lab=hold_n}
C {devices/lab_pin.sym} 1570 -170 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 1660 -220 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 1890 -650 0 1 {name=l99 lab=hold_n_stack}
C {devices/lab_pin.sym} 1830 -700 0 0 {name=l100 lab=set}
C {devices/lab_pin.sym} 1890 -750 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1980 -700 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 1890 -490 0 1 {name=l103 lab=hold_n}
C {devices/lab_pin.sym} 1830 -540 0 0 {name=l104 lab=hold}
C {devices/lab_pin.sym} 1890 -590 0 1 {name=l105 lab=hold_n_stack}
C {devices/lab_pin.sym} 1980 -540 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 1890 -430 0 1 {name=l107 lab=hold_n}
C {devices/lab_pin.sym} 1830 -380 0 0 {name=l108 lab=set}
C {devices/lab_pin.sym} 1890 -330 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 1980 -380 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1890 -270 0 1 {name=l111 lab=hold_n}
C {devices/lab_pin.sym} 1830 -220 0 0 {name=l112 lab=hold}
C {devices/lab_pin.sym} 1890 -170 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 1980 -220 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 2220 -490 0 1 {name=l115 lab=OUT}
C {devices/lab_pin.sym} 2160 -540 0 0 {name=l116 lab=hold_n}
C {devices/lab_pin.sym} 2220 -590 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 2310 -540 0 1 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l119 lab=OUT}
C {devices/lab_pin.sym} 2160 -380 0 0 {name=l120 lab=hold_n}
C {devices/lab_pin.sym} 2220 -330 0 1 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 2310 -380 0 1 {name=l122 lab=VSS}
