v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE INVERTER} 100 -620 0 0 0.4 0.4 {}
T {minimum length, the pfet twice the nfet,
so OFF moves the 48 um gate in about 0.2 ns} 40 -200 0 0 0.2 0.2 {}
T {ISLAND GATE SWITCH} 380 -620 0 0 0.4 0.4 {}
T {48 um at minimum length stays under 100 Ohm
at ss, -20 C, 1.62 V with VCAS near VDD, so an
island's 40 fF of gate sees wRC near 0.06 at 2.44 GHz} 480 -520 0 0 0.2 0.2 {}
T {1 um holds an off island's gate at VSS
and discharges it in well under 1 ns} 480 -300 0 0 0.2 0.2 {}
N 100 -480 220 -480 {}
N 220 -480 220 -450 {}
N 220 -390 220 -370 {}
N 220 -370 220 -350 {}
N 180 -420 140 -420 {}
N 140 -420 140 -370 {}
N 140 -370 140 -320 {}
N 140 -320 180 -320 {}
N 100 -370 140 -370 {}
N 220 -290 220 -260 {}
N 100 -260 220 -260 {}
N 220 -260 420 -260 {}
N 220 -370 300 -370 {}
N 300 -420 300 -370 {}
N 300 -370 300 -320 {}
N 300 -420 380 -420 {}
N 300 -320 380 -320 {}
N 420 -450 420 -500 {}
N 420 -500 540 -500 {}
N 420 -390 420 -370 {}
N 420 -370 420 -350 {}
N 420 -370 540 -370 {}
N 420 -290 420 -260 {}
C {devices/iopin.sym} 100 -480 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 100 -260 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 100 -370 0 0 {name=p3 lab=ENABLE sim_pinnumber=3}
C {devices/iopin.sym} 540 -500 0 0 {name=p4 lab=VCAS sim_pinnumber=4}
C {devices/iopin.sym} 540 -370 0 0 {name=p5 lab=GATE sim_pinnumber=5}
C {sky130_fd_pr/pfet_01v8.sym} 200 -420 0 0 {name=MINVP L=0.15 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -320 0 0 {name=MINVN L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -420 0 0 {name=MSERIES L=0.15 W=48 nf=8 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -320 0 0 {name=MSHUNT L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 220 -320 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l4 lab=VSS}
C {devices/lab_wire.sym} 260 -370 0 0 {name=l5 lab=OFF}
