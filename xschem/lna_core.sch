v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CASCODE} 300 -800 0 0 0.4 0.4 {}
T {same L and 3 um fingers as M1,
so M2r copies it at 1/8} 570 -620 0 0 0.2 0.2 {}
T {43 um2 of gate at L = 0.3 gives gm/Id near 7
at 4 mA and Vgs near 0.93 V, and Cgs near
240 fF with the pad sets the input Q near 2.3} 570 -470 0 0 0.2 0.2 {}
T {50 kOhm keeps its noise current
small against the source} 120 -420 0 0 0.2 0.2 {}
T {island 0 always on, islands 1 to 7
switched in groups of 1, 2 and 4} 570 -700 0 0 0.2 0.2 {}
T {DUMP} 900 -800 0 0 0.4 0.4 {}
T {seven islands identical to M2's, drains on the
VDD node of Lout, so that eight islands carry
M1's current in every mode and DRAIN1 holds} 1080 -560 0 0 0.2 0.2 {}
N 420 -570 420 -520 {}
N 420 -520 420 -470 {}
N 420 -700 420 -630 {}
N 420 -700 460 -700 {}
N 340 -600 380 -600 {}
N 420 -410 420 -340 {}
N 420 -340 450 -340 {}
N 420 -600 540 -600 {}
N 540 -600 540 -440 {}
N 540 -440 540 -380 {}
N 420 -440 540 -440 {}
N 220 -540 220 -500 {}
N 180 -540 220 -540 {}
N 180 -470 200 -470 {}
N 120 -440 220 -440 {}
N 220 -440 380 -440 {}
N 420 -520 1020 -520 {}
N 1020 -570 1020 -520 {}
N 1020 -630 1020 -700 {}
N 1020 -700 1100 -700 {}
N 940 -600 980 -600 {}
N 1020 -600 1060 -600 {}
C {devices/iopin.sym} 120 -440 0 1 {name=p1 lab=RFG sim_pinnumber=1}
C {devices/iopin.sym} 450 -340 0 0 {name=p2 lab=SRC sim_pinnumber=2}
C {devices/iopin.sym} 460 -700 0 0 {name=p3 lab=OUT sim_pinnumber=3}
C {devices/iopin.sym} 180 -540 0 1 {name=p4 lab=VBIAS sim_pinnumber=4}
C {devices/iopin.sym} 300 -600 0 1 {name=p5 lab=VCAS sim_pinnumber=5}
C {devices/iopin.sym} 540 -380 0 0 {name=p6 lab=VSS sim_pinnumber=6}
C {devices/iopin.sym} 1100 -700 0 0 {name=p7 lab=DRAIN3 sim_pinnumber=7}
C {devices/iopin.sym} 300 -660 0 1 {name=p8 lab=GATE2[7:1] sim_pinnumber=8}
C {devices/iopin.sym} 900 -660 0 1 {name=p9 lab=GATE3[6:0] sim_pinnumber=9}
C {devices/lab_pin.sym} 340 -600 0 0 {name=l8 lab=GATE2[7:1],VCAS}
C {devices/lab_pin.sym} 940 -600 0 0 {name=l9 lab=GATE3[6:0]}
C {devices/lab_pin.sym} 1060 -600 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -600 0 0 {name=M3[6:0]
L=0.3
W=18
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0.29 sb=0.29 sd=0.29
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -600 0 0 {name=M2[7:0]
L=0.3
W=18
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0.29 sb=0.29 sd=0.29
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -440 0 0 {name=M1[7:0]
L=0.3
W=18
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0.29 sb=0.29 sd=0.29
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} 420 -520 0 0 {name=l3 lab=DRAIN1}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 -470 0 0 {name=RBIAS
L=49.4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 -470 0 0 {name=l7 lab=VSS}
