v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} 40 -700 0 0 0.4 0.4 {}
T {SENSE RESISTOR} 400 -820 0 0 0.4 0.4 {}
T {1 kOhm, the same 1.41 um segment as the DAC reference,
so their spread and temperature coefficient cancel} 560 -735 0 0 0.2 0.2 {}
T {REPLICA PAIR} 400 -640 0 0 0.4 0.4 {}
T {6 of the 48 fingers of M2} 560 -575 0 0 0.2 0.2 {}
T {6 of the 48 fingers of M1, 4.5 um2 for a ratio sigma near 1.3%} 560 -435 0 0 0.2 0.2 {}
T {SOURCE RESISTOR} 400 -300 0 0 0.4 0.4 {}
T {ten in parallel give 10 Ohm, 8 times the DC resistance of Ls,
so M1r sees the same source drop as M1} 560 -235 0 0 0.2 0.2 {}
C {devices/iopin.sym} 60 -640 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 60 -610 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/iopin.sym} 60 -580 0 0 {name=p3 lab=VBIAS sim_pinnumber=3}
C {devices/iopin.sym} 60 -550 0 0 {name=p4 lab=VCAS sim_pinnumber=4}
C {devices/iopin.sym} 60 -520 0 0 {name=p5 lab=REP sim_pinnumber=5}
C {sky130_fd_pr/res_high_po_1p41.sym} 480 -720 0 0 {name=RREP
L=3.13
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -750 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 480 -690 0 1 {name=l2 lab=REP}
C {devices/lab_pin.sym} 460 -720 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -560 0 0 {name=M2R L=0.25 W=18 nf=6 sa=0.29 sb=0.29 sd=0.29 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -590 0 1 {name=l4 lab=REP}
C {devices/lab_pin.sym} 460 -560 0 0 {name=l5 lab=VCAS}
C {devices/lab_pin.sym} 500 -530 0 1 {name=l6 lab=DRAIN1}
C {devices/lab_pin.sym} 500 -560 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -420 0 0 {name=M1R L=0.25 W=18 nf=6 sa=0.29 sb=0.29 sd=0.29 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -450 0 1 {name=l8 lab=DRAIN1}
C {devices/lab_pin.sym} 460 -420 0 0 {name=l9 lab=VBIAS}
C {devices/lab_pin.sym} 500 -390 0 1 {name=l10 lab=SOURCE}
C {devices/lab_pin.sym} 500 -420 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 480 -220 0 0 {name=RSOURCE[9:0]
L=0.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -250 0 1 {name=l12 lab=SOURCE}
C {devices/lab_pin.sym} 480 -190 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 460 -220 0 0 {name=l14 lab=VSS}
