v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK BUFFER} 60 -1090 0 0 0.4 0.4 {}
T {one small gate on CLK,
sharp edges for the tail
and the resets} 60 -270 0 0 0.2 0.2 {}
T {STRONGARM} 740 -1090 0 0 0.4 0.4 {}
T {resets at minimum size,
the precharge lasts 50 ns} 740 -1030 0 0 0.2 0.2 {}
T {latch pairs 2 um2 each, their offset
is divided by the input pair gain} 1090 -1030 0 0 0.2 0.2 {}
T {input pair 20 um2 each
for 1.2 mV offset sigma} 720 -480 0 0 0.2 0.2 {}
T {weak tail gives decisions
in 1.2 to 2.8 ns, less
kickback and droop} 1310 -425 0 0 0.2 0.2 {}
T {LATCH OUTPUT BUFFERS} 1860 -1090 0 0 0.4 0.4 {}
T {equal loads on latch_p and latch_n whatever
is held. Low threshold so the common
droop does not trip them} 1860 -1030 0 0 0.2 0.2 {}
T {SET-RESET LATCH} 2540 -1090 0 0 0.4 0.4 {}
T {NOR set-reset latch at logic sizes,
holds while set and reset are low} 2540 -1030 0 0 0.2 0.2 {}
T {OUTPUT} 3480 -1090 0 0 0.4 0.4 {}
T {output inverter
drives the logic} 3480 -1030 0 0 0.2 0.2 {}
N 180 -940 180 -830 {}
N 180 -800 270 -800 {}
N 270 -940 270 -800 {}
N 180 -410 180 -300 {}
N 180 -440 270 -440 {}
N 270 -440 270 -300 {}
N 180 -770 180 -620 {}
N 180 -620 180 -470 {}
N 120 -800 140 -800 {}
N 120 -800 120 -620 {}
N 120 -620 120 -440 {}
N 120 -440 140 -440 {}
N 440 -940 440 -830 {}
N 440 -800 530 -800 {}
N 530 -940 530 -800 {}
N 440 -410 440 -300 {}
N 440 -440 530 -440 {}
N 530 -440 530 -300 {}
N 440 -770 440 -620 {}
N 440 -620 440 -470 {}
N 380 -800 400 -800 {}
N 380 -800 380 -620 {}
N 380 -620 380 -440 {}
N 380 -440 400 -440 {}
N 80 -620 120 -620 {}
N 180 -620 380 -620 {}
N 440 -620 640 -620 {}
N 880 -940 880 -870 {}
N 1060 -940 1060 -870 {}
N 880 -840 970 -840 {}
N 970 -840 1060 -840 {}
N 970 -940 970 -840 {}
N 880 -810 880 -780 {}
N 880 -780 1060 -780 {}
N 820 -780 880 -780 {}
N 1060 -810 1060 -780 {}
N 1060 -780 1060 -750 {}
N 1060 -750 1060 -690 {}
N 1100 -840 1100 -730 {}
N 1100 -730 1100 -660 {}
N 970 -660 1060 -660 {}
N 1060 -630 1060 -590 {}
N 1060 -590 1060 -550 {}
N 780 -700 780 -670 {}
N 780 -640 870 -640 {}
N 870 -700 870 -640 {}
N 780 -700 870 -700 {}
N 780 -610 780 -590 {}
N 780 -590 1060 -590 {}
N 1060 -520 1150 -520 {}
N 1060 -490 1060 -460 {}
N 1060 -460 1200 -460 {}
N 1520 -940 1520 -870 {}
N 1340 -940 1340 -870 {}
N 1430 -840 1520 -840 {}
N 1340 -840 1430 -840 {}
N 1430 -940 1430 -840 {}
N 1520 -810 1520 -780 {}
N 1340 -780 1520 -780 {}
N 1520 -780 1580 -780 {}
N 1340 -810 1340 -780 {}
N 1340 -780 1340 -730 {}
N 1340 -730 1340 -690 {}
N 1300 -840 1300 -750 {}
N 1300 -750 1300 -660 {}
N 1340 -660 1430 -660 {}
N 1340 -630 1340 -590 {}
N 1340 -590 1340 -550 {}
N 1620 -700 1620 -670 {}
N 1530 -640 1620 -640 {}
N 1530 -700 1530 -640 {}
N 1530 -700 1620 -700 {}
N 1620 -610 1620 -590 {}
N 1340 -590 1620 -590 {}
N 1250 -520 1340 -520 {}
N 1340 -490 1340 -460 {}
N 1200 -460 1340 -460 {}
N 1060 -750 1300 -750 {}
N 1100 -730 1340 -730 {}
N 1200 -460 1200 -430 {}
N 1200 -370 1200 -300 {}
N 1200 -400 1290 -400 {}
N 1290 -400 1290 -300 {}
N 960 -520 1020 -520 {}
N 1380 -520 1440 -520 {}
N 640 -840 840 -840 {}
N 640 -840 640 -640 {}
N 640 -640 640 -620 {}
N 640 -620 640 -400 {}
N 640 -400 1160 -400 {}
N 640 -640 740 -640 {}
N 1560 -840 1760 -840 {}
N 1760 -840 1760 -640 {}
N 1760 -640 1760 -600 {}
N 1660 -640 1760 -640 {}
N 1980 -940 1980 -830 {}
N 1980 -800 2070 -800 {}
N 2070 -940 2070 -800 {}
N 1980 -410 1980 -300 {}
N 1980 -440 2070 -440 {}
N 2070 -440 2070 -300 {}
N 1980 -770 1980 -620 {}
N 1980 -620 1980 -470 {}
N 1920 -800 1940 -800 {}
N 1920 -800 1920 -620 {}
N 1920 -620 1920 -440 {}
N 1920 -440 1940 -440 {}
N 1880 -620 1920 -620 {}
N 1980 -620 2040 -620 {}
N 2280 -940 2280 -830 {}
N 2280 -800 2370 -800 {}
N 2370 -940 2370 -800 {}
N 2280 -410 2280 -300 {}
N 2280 -440 2370 -440 {}
N 2370 -440 2370 -300 {}
N 2280 -770 2280 -620 {}
N 2280 -620 2280 -470 {}
N 2220 -800 2240 -800 {}
N 2220 -800 2220 -620 {}
N 2220 -620 2220 -440 {}
N 2220 -440 2240 -440 {}
N 2180 -620 2220 -620 {}
N 2280 -620 2340 -620 {}
N 2680 -940 2680 -850 {}
N 2680 -820 2770 -820 {}
N 2770 -940 2770 -820 {}
N 2680 -790 2680 -730 {}
N 2590 -700 2680 -700 {}
N 2680 -670 2680 -620 {}
N 2680 -620 2680 -600 {}
N 2680 -600 2680 -560 {}
N 2680 -560 2680 -520 {}
N 2680 -520 2680 -470 {}
N 2680 -520 2880 -520 {}
N 2880 -520 2880 -470 {}
N 2680 -410 2680 -300 {}
N 2880 -410 2880 -300 {}
N 2680 -440 2780 -440 {}
N 2780 -440 2780 -300 {}
N 2780 -440 2880 -440 {}
N 2720 -700 2960 -700 {}
N 2960 -700 2960 -600 {}
N 2960 -600 2960 -440 {}
N 2920 -440 2960 -440 {}
N 3280 -940 3280 -850 {}
N 3190 -820 3280 -820 {}
N 3190 -940 3190 -820 {}
N 3280 -790 3280 -730 {}
N 3280 -700 3370 -700 {}
N 3280 -670 3280 -620 {}
N 3280 -620 3280 -600 {}
N 3280 -600 3280 -560 {}
N 3280 -560 3280 -520 {}
N 3280 -520 3280 -470 {}
N 3080 -520 3280 -520 {}
N 3080 -520 3080 -470 {}
N 3280 -410 3280 -300 {}
N 3080 -410 3080 -300 {}
N 3180 -440 3280 -440 {}
N 3180 -440 3180 -300 {}
N 3080 -440 3180 -440 {}
N 3000 -700 3240 -700 {}
N 3000 -700 3000 -560 {}
N 3000 -560 3000 -440 {}
N 3000 -440 3040 -440 {}
N 2510 -820 2640 -820 {}
N 2510 -820 2510 -620 {}
N 2510 -620 2510 -440 {}
N 2510 -440 2640 -440 {}
N 2470 -620 2510 -620 {}
N 3320 -820 3360 -820 {}
N 3320 -440 3360 -440 {}
N 2680 -560 3000 -560 {}
N 2960 -600 3280 -600 {}
N 3560 -940 3560 -830 {}
N 3560 -800 3650 -800 {}
N 3650 -940 3650 -800 {}
N 3560 -410 3560 -300 {}
N 3560 -440 3650 -440 {}
N 3650 -440 3650 -300 {}
N 3560 -770 3560 -620 {}
N 3560 -620 3560 -470 {}
N 3500 -800 3520 -800 {}
N 3500 -800 3500 -620 {}
N 3500 -620 3500 -440 {}
N 3500 -440 3520 -440 {}
N 3280 -620 3500 -620 {}
N 3560 -620 3620 -620 {}
N 40 -940 180 -940 {}
N 180 -940 270 -940 {}
N 270 -940 440 -940 {}
N 440 -940 530 -940 {}
N 530 -940 880 -940 {}
N 880 -940 970 -940 {}
N 970 -940 1060 -940 {}
N 1060 -940 1340 -940 {}
N 1340 -940 1430 -940 {}
N 1430 -940 1520 -940 {}
N 1520 -940 1980 -940 {}
N 1980 -940 2070 -940 {}
N 2070 -940 2280 -940 {}
N 2280 -940 2370 -940 {}
N 2370 -940 2680 -940 {}
N 2680 -940 2770 -940 {}
N 2770 -940 3190 -940 {}
N 3190 -940 3280 -940 {}
N 3280 -940 3560 -940 {}
N 3560 -940 3650 -940 {}
N 40 -300 180 -300 {}
N 180 -300 270 -300 {}
N 270 -300 440 -300 {}
N 440 -300 530 -300 {}
N 530 -300 1200 -300 {}
N 1200 -300 1290 -300 {}
N 1290 -300 1980 -300 {}
N 1980 -300 2070 -300 {}
N 2070 -300 2280 -300 {}
N 2280 -300 2370 -300 {}
N 2370 -300 2680 -300 {}
N 2680 -300 2780 -300 {}
N 2780 -300 2880 -300 {}
N 2880 -300 3080 -300 {}
N 3080 -300 3180 -300 {}
N 3180 -300 3280 -300 {}
N 3280 -300 3560 -300 {}
N 3560 -300 3650 -300 {}
C {devices/iopin.sym} 40 -940 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 40 -300 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 80 -620 0 0 {name=p3 lab=CLK sim_pinnumber=3}
C {devices/ipin.sym} 960 -520 0 0 {name=p4 lab=INP sim_pinnumber=4}
C {devices/ipin.sym} 1440 -520 0 1 {name=p5 lab=INN sim_pinnumber=5}
C {devices/opin.sym} 3620 -620 0 0 {name=p6 lab=OUT sim_pinnumber=6}
C {sky130_fd_pr/pfet_01v8.sym} 160 -800 0 0 {name=Mclock_p1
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
C {sky130_fd_pr/nfet_01v8.sym} 160 -440 0 0 {name=Mclock_n1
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
C {sky130_fd_pr/pfet_01v8.sym} 420 -800 0 0 {name=Mclock_p2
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
C {sky130_fd_pr/nfet_01v8.sym} 420 -440 0 0 {name=Mclock_n2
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
C {sky130_fd_pr/pfet_01v8.sym} 860 -840 0 0 {name=Mprecharge_latch_p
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
C {sky130_fd_pr/pfet_01v8.sym} 1080 -840 0 1 {name=Mcross_p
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
C {sky130_fd_pr/pfet_01v8.sym} 1320 -840 0 0 {name=Mcross_n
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
C {sky130_fd_pr/pfet_01v8.sym} 1540 -840 0 1 {name=Mprecharge_latch_n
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
C {sky130_fd_pr/pfet_01v8.sym} 760 -640 0 0 {name=Mprecharge_drain_p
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
C {sky130_fd_pr/nfet_01v8.sym} 1080 -660 0 1 {name=Mregen_p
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
C {sky130_fd_pr/nfet_01v8.sym} 1320 -660 0 0 {name=Mregen_n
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
C {sky130_fd_pr/pfet_01v8.sym} 1640 -640 0 1 {name=Mprecharge_drain_n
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
C {sky130_fd_pr/nfet_01v8.sym} 1040 -520 0 0 {name=Minput_p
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
C {sky130_fd_pr/nfet_01v8.sym} 1360 -520 0 1 {name=Minput_n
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
C {sky130_fd_pr/nfet_01v8.sym} 1180 -400 0 0 {name=Mtail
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
C {devices/lab_pin.sym} 820 -780 0 0 {name=l20 lab=latch_p}
C {devices/lab_pin.sym} 970 -660 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1150 -520 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1580 -780 0 1 {name=l24 lab=latch_n}
C {devices/lab_pin.sym} 1430 -660 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1250 -520 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 640 -840 0 0 {name=l30 lab=clock}
C {devices/lab_pin.sym} 1760 -600 0 1 {name=l31 lab=clock}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -800 0 0 {name=Mreset_p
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
C {sky130_fd_pr/nfet_01v8.sym} 1960 -440 0 0 {name=Mreset_n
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
C {devices/lab_pin.sym} 1880 -620 0 0 {name=l36 lab=latch_n}
C {devices/lab_pin.sym} 2040 -620 0 1 {name=l37 lab=reset}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -800 0 0 {name=Mset_p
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
C {sky130_fd_pr/nfet_01v8.sym} 2260 -440 0 0 {name=Mset_n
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
C {devices/lab_pin.sym} 2180 -620 0 0 {name=l40 lab=latch_p}
C {devices/lab_pin.sym} 2340 -620 0 1 {name=l41 lab=set}
C {sky130_fd_pr/pfet_01v8.sym} 2660 -820 0 0 {name=Mhold_p1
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
C {sky130_fd_pr/pfet_01v8.sym} 2700 -700 0 1 {name=Mhold_p2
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
C {sky130_fd_pr/nfet_01v8.sym} 2660 -440 0 0 {name=Mhold_n1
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
C {sky130_fd_pr/nfet_01v8.sym} 2900 -440 0 1 {name=Mhold_n2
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
C {devices/lab_pin.sym} 2590 -700 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -820 0 1 {name=Mhold_n_p1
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
C {sky130_fd_pr/pfet_01v8.sym} 3260 -700 0 0 {name=Mhold_n_p2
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
C {sky130_fd_pr/nfet_01v8.sym} 3300 -440 0 1 {name=Mhold_n_n1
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
C {sky130_fd_pr/nfet_01v8.sym} 3060 -440 0 0 {name=Mhold_n_n2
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
C {devices/lab_pin.sym} 3370 -700 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 2470 -620 0 0 {name=l54 lab=reset}
C {devices/lab_pin.sym} 3360 -820 0 1 {name=l55 lab=set}
C {devices/lab_pin.sym} 3360 -440 0 1 {name=l56 lab=set}
C {sky130_fd_pr/pfet_01v8.sym} 3540 -800 0 0 {name=Mout_p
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
C {sky130_fd_pr/nfet_01v8.sym} 3540 -440 0 0 {name=Mout_n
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
