v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SENSE RESISTOR} 40 -810 0 0 0.4 0.4 {}
T {1 kOhm, the same 1.41 um segment as the
DAC reference, so their spread and
temperature coefficient cancel} 550 -795 0 0 0.2 0.2 {}
T {REPLICA PAIR} 40 -660 0 0 0.4 0.4 {}
T {6 of the 48 fingers of M2} 550 -655 0 0 0.2 0.2 {}
T {6 of the 48 fingers of M1, 5.4 um2
at L = 0.3 for a ratio sigma near 1.2%} 550 -515 0 0 0.2 0.2 {}
T {SOURCE RESISTOR} 40 -420 0 0 0.4 0.4 {}
T {nine in parallel give 11.3 Ohm at tt,
8% under 8 times the DC resistance of Ls,
which centres the ratio over resistor corners} 550 -400 0 0 0.2 0.2 {}
N 400 -830 400 -790 {}
N 340 -830 400 -830 {}
N 340 -760 380 -760 {}
N 400 -730 400 -700 {}
N 400 -700 400 -670 {}
N 400 -700 460 -700 {}
N 280 -640 360 -640 {}
N 400 -610 400 -530 {}
N 280 -500 360 -500 {}
N 400 -470 400 -440 {}
N 400 -440 400 -410 {}
N 400 -350 400 -300 {}
N 360 -380 380 -380 {}
N 360 -380 360 -300 {}
N 300 -300 360 -300 {}
N 360 -300 400 -300 {}
N 400 -300 520 -300 {}
N 400 -640 520 -640 {}
N 520 -640 520 -500 {}
N 520 -500 520 -300 {}
N 400 -500 520 -500 {}
C {devices/iopin.sym} 340 -830 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 300 -300 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} 280 -500 0 1 {name=p3 lab=VBIAS sim_pinnumber=3}
C {devices/iopin.sym} 280 -640 0 1 {name=p4 lab=VCAS sim_pinnumber=4}
C {devices/iopin.sym} 460 -700 0 0 {name=p5 lab=REP sim_pinnumber=5}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -760 0 0 {name=RREP
L=3.13
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -760 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 380 -640 0 0 {name=M2R L=0.3 W=18 nf=6 sa=0.29 sb=0.29 sd=0.29 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 -500 0 0 {name=M1R L=0.3 W=18 nf=6 sa=0.29 sb=0.29 sd=0.29 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 -380 0 0 {name=RSOURCE[8:0]
L=0.51
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} 400 -440 0 0 {name=l11 lab=SOURCE}
