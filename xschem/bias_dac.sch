v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} 40 -900 0 0 0.4 0.4 {}
T {UNIT REFERENCE} 300 -900 0 0 0.4 0.4 {}
T {24 kOhm from 24 copies of the 1 kOhm Rrep segment, so the unit
current (VDD - Vgs)/Rref tracks Vref/Rrep in process and temperature} 440 -815 0 0 0.2 0.2 {}
T {nfet diode: VDD - Vgs spreads about 1.8:1 over corners} 440 -675 0 0 0.2 0.2 {}
T {1:1 copy of MREF} 440 -555 0 0 0.2 0.2 {}
T {14 fingers against 2 for a unit: the unit is 1/7 of the reference,
which puts ss at -20 C and 1.62 V near code 26 and ff at 85 C and 1.98 V near code 7} 440 -435 0 0 0.2 0.2 {}
T {CURRENT ARRAY} 1100 -900 0 0 0.4 0.4 {}
T {18 base units, always on} 1240 -815 0 0 0.2 0.2 {}
T {one unit, two 1 um fingers} 1240 -695 0 0 0.2 0.2 {}
T {2 units} 1240 -595 0 0 0.2 0.2 {}
T {4 units} 1240 -495 0 0 0.2 0.2 {}
T {8 units} 1240 -395 0 0 0.2 0.2 {}
T {16 units} 1240 -295 0 0 0.2 0.2 {}
T {half unit, one finger} 1240 -195 0 0 0.2 0.2 {}
T {LEG SWITCHES} 1700 -900 0 0 0.4 0.4 {}
T {minimum length: a few mV across it at 8 units} 1840 -795 0 0 0.2 0.2 {}
T {gate inverters, minimum size} 1840 -535 0 0 0.2 0.2 {}
T {MIRROR DIODE} 1700 -400 0 0 0.4 0.4 {}
T {2 of the 48 fingers of M1: the core runs at 24 times the DAC current} 1840 -315 0 0 0.2 0.2 {}
T {CASCODE BIAS} 2300 -900 0 0 0.4 0.4 {}
T {8 units, saturates near VDD at 1.62 V, which leaves M2r more room} 2440 -815 0 0 0.2 0.2 {}
T {copy of M2 at lower density} 2440 -695 0 0 0.2 0.2 {}
T {copy of M1 at lower density: M1 drain sits 0.25 to 0.4 V under VBIAS} 2440 -575 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} 2300 -400 0 0 0.4 0.4 {}
T {to core, replica and buffer} 2420 -335 0 0 0.2 0.2 {}
T {across the unit array} 2420 -215 0 0 0.2 0.2 {}
C {devices/iopin.sym} 60 -840 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 60 -810 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 60 -780 0 0 {name=p3 lab=B0 sim_pinnumber=3}
C {devices/ipin.sym} 60 -750 0 0 {name=p4 lab=B1 sim_pinnumber=4}
C {devices/ipin.sym} 60 -720 0 0 {name=p5 lab=B2 sim_pinnumber=5}
C {devices/ipin.sym} 60 -690 0 0 {name=p6 lab=B3 sim_pinnumber=6}
C {devices/ipin.sym} 60 -660 0 0 {name=p7 lab=B4 sim_pinnumber=7}
C {devices/ipin.sym} 60 -630 0 0 {name=p8 lab=HALF sim_pinnumber=8}
C {devices/iopin.sym} 60 -600 0 0 {name=p9 lab=VBIAS sim_pinnumber=9}
C {devices/iopin.sym} 60 -570 0 0 {name=p10 lab=VCAS sim_pinnumber=10}
C {sky130_fd_pr/res_high_po_1p41.sym} 380 -800 0 0 {name=RREF[23:0]
L=3.13
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 380 -830 0 1 {name=l1 lab=VDD,CHAIN[1:23]}
C {devices/lab_pin.sym} 380 -770 0 1 {name=l2 lab=CHAIN[1:23],NREF}
C {devices/lab_pin.sym} 360 -800 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 380 -660 0 0 {name=MREF L=1 W=10 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -690 0 1 {name=l4 lab=NREF}
C {devices/lab_pin.sym} 360 -660 0 0 {name=l5 lab=NREF}
C {devices/lab_pin.sym} 400 -630 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 400 -660 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 380 -540 0 0 {name=MSINK L=1 W=10 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -570 0 1 {name=l8 lab=PGATE}
C {devices/lab_pin.sym} 360 -540 0 0 {name=l9 lab=NREF}
C {devices/lab_pin.sym} 400 -510 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 400 -540 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 380 -420 0 0 {name=MPDIODE L=1 W=14 nf=14 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 -450 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 360 -420 0 0 {name=l13 lab=PGATE}
C {devices/lab_pin.sym} 400 -390 0 1 {name=l14 lab=PGATE}
C {devices/lab_pin.sym} 400 -420 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -800 0 0 {name=MBASE L=1 W=36 nf=36 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -830 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 1160 -800 0 0 {name=l17 lab=PGATE}
C {devices/lab_pin.sym} 1200 -770 0 1 {name=l18 lab=VBIAS}
C {devices/lab_pin.sym} 1200 -800 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -680 0 0 {name=MUNIT0 L=1 W=2 nf=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -710 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 1160 -680 0 0 {name=l21 lab=PGATE}
C {devices/lab_pin.sym} 1200 -650 0 1 {name=l22 lab=LEG[0]}
C {devices/lab_pin.sym} 1200 -680 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -580 0 0 {name=MUNIT1 L=1 W=4 nf=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -610 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 1160 -580 0 0 {name=l25 lab=PGATE}
C {devices/lab_pin.sym} 1200 -550 0 1 {name=l26 lab=LEG[1]}
C {devices/lab_pin.sym} 1200 -580 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -480 0 0 {name=MUNIT2 L=1 W=8 nf=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -510 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 1160 -480 0 0 {name=l29 lab=PGATE}
C {devices/lab_pin.sym} 1200 -450 0 1 {name=l30 lab=LEG[2]}
C {devices/lab_pin.sym} 1200 -480 0 1 {name=l31 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -380 0 0 {name=MUNIT3 L=1 W=16 nf=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -410 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1160 -380 0 0 {name=l33 lab=PGATE}
C {devices/lab_pin.sym} 1200 -350 0 1 {name=l34 lab=LEG[3]}
C {devices/lab_pin.sym} 1200 -380 0 1 {name=l35 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -280 0 0 {name=MUNIT4 L=1 W=32 nf=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -310 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 1160 -280 0 0 {name=l37 lab=PGATE}
C {devices/lab_pin.sym} 1200 -250 0 1 {name=l38 lab=LEG[4]}
C {devices/lab_pin.sym} 1200 -280 0 1 {name=l39 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -180 0 0 {name=MHALF L=1 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -210 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1160 -180 0 0 {name=l41 lab=PGATE}
C {devices/lab_pin.sym} 1200 -150 0 1 {name=l42 lab=LEG[5]}
C {devices/lab_pin.sym} 1200 -180 0 1 {name=l43 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -780 0 0 {name=MSWITCH[5:0] L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -810 0 1 {name=l44 lab=LEG[5:0]}
C {devices/lab_pin.sym} 1760 -780 0 0 {name=l45 lab=OFF[5:0]}
C {devices/lab_pin.sym} 1800 -750 0 1 {name=l46 lab=VBIAS}
C {devices/lab_pin.sym} 1800 -780 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -640 0 0 {name=MINVP[5:0] L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -670 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1760 -640 0 0 {name=l49 lab=HALF,B4,B3,B2,B1,B0}
C {devices/lab_pin.sym} 1800 -610 0 1 {name=l50 lab=OFF[5:0]}
C {devices/lab_pin.sym} 1800 -640 0 1 {name=l51 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -520 0 0 {name=MINVN[5:0] L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -550 0 1 {name=l52 lab=OFF[5:0]}
C {devices/lab_pin.sym} 1760 -520 0 0 {name=l53 lab=HALF,B4,B3,B2,B1,B0}
C {devices/lab_pin.sym} 1800 -490 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1800 -520 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -300 0 0 {name=MDIODE L=0.25 W=6 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -330 0 1 {name=l56 lab=VBIAS}
C {devices/lab_pin.sym} 1760 -300 0 0 {name=l57 lab=VBIAS}
C {devices/lab_pin.sym} 1800 -270 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1800 -300 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -800 0 0 {name=MCASFEED L=1 W=16 nf=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -830 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 2360 -800 0 0 {name=l61 lab=PGATE}
C {devices/lab_pin.sym} 2400 -770 0 1 {name=l62 lab=VCAS}
C {devices/lab_pin.sym} 2400 -800 0 1 {name=l63 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -680 0 0 {name=MCASTOP L=0.25 W=12 nf=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -710 0 1 {name=l64 lab=VCAS}
C {devices/lab_pin.sym} 2360 -680 0 0 {name=l65 lab=VCAS}
C {devices/lab_pin.sym} 2400 -650 0 1 {name=l66 lab=STACK}
C {devices/lab_pin.sym} 2400 -680 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -560 0 0 {name=MCASBOTTOM L=0.25 W=6 nf=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -590 0 1 {name=l68 lab=STACK}
C {devices/lab_pin.sym} 2360 -560 0 0 {name=l69 lab=STACK}
C {devices/lab_pin.sym} 2400 -530 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 2400 -560 0 1 {name=l71 lab=VSS}
C {devices/capa.sym} 2380 -320 0 0 {name=CWVBIAS value=20f}
C {devices/lab_pin.sym} 2380 -350 0 1 {name=l72 lab=VBIAS}
C {devices/lab_pin.sym} 2380 -290 0 1 {name=l73 lab=VSS}
C {devices/capa.sym} 2380 -200 0 0 {name=CWPGATE value=20f}
C {devices/lab_pin.sym} 2380 -230 0 1 {name=l74 lab=PGATE}
C {devices/lab_pin.sym} 2380 -170 0 1 {name=l75 lab=VSS}
