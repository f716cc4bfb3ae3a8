v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 360 -580 360 -500 {}
N 360 -580 800 -580 {}
N 800 -580 1020 -580 {}
N 1020 -580 1240 -580 {}
N 1240 -580 1240 -480 {}
N 800 -580 800 -480 {}
N 1020 -620 1020 -580 {}
N 360 -300 360 -220 {}
N 360 -220 800 -220 {}
N 800 -220 1020 -220 {}
N 1020 -220 1240 -220 {}
N 1240 -320 1240 -220 {}
N 1020 -220 1020 -180 {}
N 240 -660 240 -500 {}
N 160 -660 240 -660 {}
N 1360 -660 1360 -480 {}
N 1360 -660 1440 -660 {}
N 240 -300 240 -140 {}
N 160 -140 240 -140 {}
N 240 -140 1360 -140 {}
N 1360 -320 1360 -140 {}
N 880 -320 880 -270 {}
N 590 -400 650 -400 {}
N 950 -420 1010 -420 {}
N 950 -380 1010 -380 {}
N 1450 -400 1500 -400 {}
N 100 -450 150 -450 {}
N 100 -430 150 -430 {}
N 100 -410 150 -410 {}
N 100 -390 150 -390 {}
N 100 -370 150 -370 {}
N 100 -350 150 -350 {}
N 400 -300 400 -260 {}
N 400 -260 800 -260 {}
N 800 -320 800 -260 {}
N 950 -450 1010 -450 {}
C {devices/iopin.sym} 590 -400 0 1 {name=p1 lab=RFG sim_pinnumber=1}
C {devices/iopin.sym} 1010 -380 0 0 {name=p2 lab=SRC sim_pinnumber=2}
C {devices/iopin.sym} 1010 -420 0 0 {name=p3 lab=OUT sim_pinnumber=3}
C {devices/iopin.sym} 160 -660 0 1 {name=p4 lab=VDD sim_pinnumber=4}
C {devices/iopin.sym} 1440 -660 0 0 {name=p5 lab=VDDREP sim_pinnumber=5}
C {devices/iopin.sym} 160 -140 0 1 {name=p6 lab=VSS sim_pinnumber=6}
C {devices/ipin.sym} 100 -450 0 0 {name=p7 lab=B0 sim_pinnumber=7}
C {devices/ipin.sym} 100 -430 0 0 {name=p8 lab=B1 sim_pinnumber=8}
C {devices/ipin.sym} 100 -410 0 0 {name=p9 lab=B2 sim_pinnumber=9}
C {devices/ipin.sym} 100 -390 0 0 {name=p10 lab=B3 sim_pinnumber=10}
C {devices/ipin.sym} 100 -370 0 0 {name=p11 lab=B4 sim_pinnumber=11}
C {devices/ipin.sym} 100 -350 0 0 {name=p12 lab=HALF sim_pinnumber=12}
C {devices/iopin.sym} 1020 -620 0 0 {name=p13 lab=VBIAS sim_pinnumber=13}
C {devices/iopin.sym} 1020 -180 0 0 {name=p14 lab=VCAS sim_pinnumber=14}
C {devices/iopin.sym} 1500 -400 0 0 {name=p15 lab=REP sim_pinnumber=15}
C {bias_dac.sym} 300 -400 0 0 {name=xdac}
C {lna_core.sym} 800 -400 0 0 {name=xcore}
C {replica.sym} 1300 -400 0 0 {name=xreplica}
C {devices/lab_pin.sym} 880 -270 0 1 {name=l3 lab=VSS}
C {devices/iopin.sym} 1010 -450 0 0 {name=p16 lab=DRAIN3 sim_pinnumber=16}
C {devices/iopin.sym} 560 -200 0 0 {name=p17 lab=VCAS1 sim_pinnumber=17}
C {devices/ipin.sym} 100 -960 0 0 {name=p18 lab=THROUGH1 sim_pinnumber=18}
C {devices/ipin.sym} 100 -930 0 0 {name=p19 lab=THROUGH2 sim_pinnumber=19}
C {devices/ipin.sym} 100 -900 0 0 {name=p20 lab=THROUGH4 sim_pinnumber=20}
C {devices/ipin.sym} 100 -870 0 0 {name=p21 lab=DUMP1 sim_pinnumber=21}
C {devices/ipin.sym} 100 -840 0 0 {name=p22 lab=DUMP2 sim_pinnumber=22}
C {devices/ipin.sym} 100 -810 0 0 {name=p23 lab=DUMP4 sim_pinnumber=23}
C {devices/lab_wire.sym} 480 -260 0 0 {name=l4 lab=VCAS1}
C {devices/lab_pin.sym} 720 -480 0 0 {name=l5 lab=GATE2[7:1]}
C {devices/lab_pin.sym} 720 -320 0 0 {name=l6 lab=GATE3[6:0]}
C {cascode_switch.sym} 700 -860 0 0 {name=xthrough[7:1]}
C {devices/lab_pin.sym} 700 -940 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 700 -780 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 580 -860 0 0 {name=l9 lab=THROUGH4,THROUGH4,THROUGH4,THROUGH4,THROUGH2,THROUGH2,THROUGH1}
C {devices/lab_pin.sym} 820 -890 0 1 {name=l10 lab=VCAS1}
C {devices/lab_pin.sym} 820 -830 0 1 {name=l11 lab=GATE2[7:1]}
C {cascode_switch.sym} 1200 -860 0 0 {name=xdump[6:0]}
C {devices/lab_pin.sym} 1200 -940 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 1200 -780 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 1080 -860 0 0 {name=l14 lab=DUMP4,DUMP4,DUMP4,DUMP4,DUMP2,DUMP2,DUMP1}
C {devices/lab_pin.sym} 1320 -890 0 1 {name=l15 lab=VCAS1}
C {devices/lab_pin.sym} 1320 -830 0 1 {name=l16 lab=GATE3[6:0]}
T {GAIN STEP SWITCHES} 560 -1040 0 0 0.4 0.4 {}
T {one switch for each switched island of M2,
enabled in groups of 4, 2 and 1 islands} 560 -1000 0 0 0.2 0.2 {}
T {one switch for each island of M3,
enabled in groups of 4, 2 and 1 islands} 1060 -1000 0 0 0.2 0.2 {}
C {reference.sym} 300 -1200 0 0 {name=xreference}
C {devices/lab_pin.sym} 240 -1300 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 240 -1100 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 450 -1250 0 1 {name=l19 lab=FORCE}
C {devices/lab_pin.sym} 450 -1210 0 1 {name=l20 lab=MILLER}
C {devices/lab_pin.sym} 450 -1170 0 1 {name=l21 lab=DRIVE}
C {devices/lab_pin.sym} 450 -1140 0 1 {name=l22 lab=PGATE}
C {devices/lab_pin.sym} 150 -1230 0 0 {name=l23 lab=VREF}
C {devices/lab_pin.sym} 150 -1190 0 0 {name=l24 lab=SENSE}
C {devices/lab_pin.sym} 450 -400 0 1 {name=l25 lab=PGATE}
C {devices/ipin.sym} 100 -1400 0 0 {name=p24 lab=VREF sim_pinnumber=24}
C {devices/iopin.sym} 100 -1370 0 1 {name=p25 lab=FORCE sim_pinnumber=25}
C {devices/ipin.sym} 100 -1340 0 0 {name=p26 lab=SENSE sim_pinnumber=26}
C {devices/iopin.sym} 100 -1310 0 1 {name=p27 lab=MILLER sim_pinnumber=27}
C {devices/iopin.sym} 100 -1280 0 1 {name=p28 lab=DRIVE sim_pinnumber=28}
