v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE} 40 -1240 0 0 0.4 0.4 {}
T {OTA} 1060 -1240 0 0 0.4 0.4 {}
T {24 kOhm from 24 copies of the 1 kOhm Rrep
segment, so 0.5 V/Rref tracks Vref/Rrep
in process and temperature} 40 -860 0 0 0.2 0.2 {}
T {L = 2 um for a small drain conductance,
overdrive near 0.12 V so that MCOPY stays
saturated with PGATE at 0.37 V (ss, -20 C,
1.62 V). Both drains follow VDD} 360 -420 0 0 0.2 0.2 {}
T {pair in strong inversion at W/L = 1/4, so
that four tail units slew the Miller MIM in
under 1 us at start-up while gm stays low.
Two fingers each for a common centroid} 1060 -640 0 0 0.2 0.2 {}
T {low-threshold mirror leaves the pair
its drain voltage at ss, -20 C, 1.62 V} 1060 -1100 0 0 0.2 0.2 {}
T {second stage at the current density of the
mirror, so the first stage sits balanced and
FORCE stays within 1 mV of VREF} 1760 -1100 0 0 0.2 0.2 {}
T {sink of 32 bias units, eight times the tail,
keeps gm of the second stage far above the
pair's, so the Miller zero stays clear of
the loop's crossover} 1760 -320 0 0 0.2 0.2 {}
T {own bias from a long pfet with its gate
at VSS, 0.3 to 0.9 uA, so the loop has
no zero-current state at power-up} 2260 -1100 0 0 0.2 0.2 {}
C {devices/iopin.sym} 100 -1200 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 100 -1160 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 100 -1120 0 0 {name=p3 lab=VREF sim_pinnumber=3}
C {devices/iopin.sym} 100 -1080 0 0 {name=p4 lab=FORCE sim_pinnumber=4}
C {devices/ipin.sym} 100 -1040 0 0 {name=p5 lab=SENSE sim_pinnumber=5}
C {devices/iopin.sym} 100 -1000 0 0 {name=p6 lab=MILLER sim_pinnumber=6}
C {devices/iopin.sym} 100 -960 0 0 {name=p7 lab=DRIVE sim_pinnumber=7}
C {devices/iopin.sym} 100 -920 0 0 {name=p8 lab=PGATE sim_pinnumber=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -700 0 0 {name=RREF[23:0]
L=3.13
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -730 0 0 {name=l1 lab=VDD,CHAIN[1:23]}
C {devices/lab_pin.sym} 200 -670 0 0 {name=l2 lab=CHAIN[1:23],FORCE}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=MREG L=2 W=20 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l4 lab=FORCE}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l6 lab=DRIVE}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=MCOPY L=2 W=20 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l8 lab=PGATE}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l10 lab=DRIVE}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -700 0 0 {name=MINREF L=4 W=1 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -730 0 1 {name=l12 lab=MIRROR}
C {devices/lab_pin.sym} 1120 -670 0 1 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l14 lab=VREF}
C {devices/lab_pin.sym} 1120 -700 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -700 0 0 {name=MINSENSE L=4 W=1 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l16 lab=MILLER}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l18 lab=SENSE}
C {devices/lab_pin.sym} 1420 -700 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -1000 0 0 {name=MLOAD L=1 W=2 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -1030 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 1120 -970 0 1 {name=l21 lab=MIRROR}
C {devices/lab_pin.sym} 1080 -1000 0 0 {name=l22 lab=MIRROR}
C {devices/lab_pin.sym} 1120 -1000 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -1000 0 0 {name=MLOADOUT L=1 W=2 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -1030 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 1420 -970 0 1 {name=l25 lab=MILLER}
C {devices/lab_pin.sym} 1380 -1000 0 0 {name=l26 lab=MIRROR}
C {devices/lab_pin.sym} 1420 -1000 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -400 0 0 {name=MTAIL L=2 W=4 nf=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -430 0 1 {name=l28 lab=TAIL}
C {devices/lab_pin.sym} 1270 -370 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1230 -400 0 0 {name=l30 lab=NBIAS}
C {devices/lab_pin.sym} 1270 -400 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -1000 0 0 {name=MDRIVE L=1 W=32 nf=32 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1030 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1820 -970 0 1 {name=l33 lab=DRIVE}
C {devices/lab_pin.sym} 1780 -1000 0 0 {name=l34 lab=MILLER}
C {devices/lab_pin.sym} 1820 -1000 0 1 {name=l35 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=MSINK L=2 W=32 nf=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l36 lab=DRIVE}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l38 lab=NBIAS}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -1000 0 0 {name=MBIASFEED L=20 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -1030 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 2320 -970 0 1 {name=l41 lab=NBIAS}
C {devices/lab_pin.sym} 2280 -1000 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 2320 -1000 0 1 {name=l43 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -400 0 0 {name=MBIAS L=2 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l44 lab=NBIAS}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l46 lab=NBIAS}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l47 lab=VSS}
