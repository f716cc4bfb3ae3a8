v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PGATE DIODE} 100 -1060 0 0 0.4 0.4 {}
T {fed by MCOPY of the reference with
0.5 V/Rref, so PGATE follows VDD} 420 -660 0 0 0.2 0.2 {}
T {7 fingers against 1 for a unit, so the unit
is 1/7 of the reference and one LSB about
1.5% of the core current} 420 -765 0 0 0.2 0.2 {}
T {CURRENT ARRAY AND LEG SWITCHES} 700 -1060 0 0 0.4 0.4 {}
T {53 base units, always on, which centre the
codes of the extracted core near 16 of 31 and
leave the code's own mismatch room at both ends} 825 -880 0 0 0.2 0.2 {}
T {one unit, one 1 um finger} 1305 -880 0 0 0.2 0.2 {}
T {2 units} 1765 -880 0 0 0.2 0.2 {}
T {4 units} 2225 -880 0 0 0.2 0.2 {}
T {8 units} 2685 -880 0 0 0.2 0.2 {}
T {16 units} 3145 -880 0 0 0.2 0.2 {}
T {half unit, a 0.5 um finger} 3605 -880 0 0 0.2 0.2 {}
T {gate inverters,
minimum size} 735 -700 0 0 0.2 0.2 {}
T {switches 4 um wide at minimum length. At
1 um they dropped up to 0.57 V at ss, -20 C,
1.62 V, which left the 8 and 16 unit legs
in triode and code 16 below code 15} 3605 -665 0 0 0.2 0.2 {}
T {MIRROR DIODE} 3800 -320 0 0 0.4 0.4 {}
T {two fingers of M1 size, drawn as an island
of two, whose stress sets the core near
28 times the DAC current} 4025 -445 0 0 0.2 0.2 {}
T {CASCODE BIAS} 4220 -1060 0 0 0.4 0.4 {}
T {CHANNEL CASCODE BIAS} 4620 -1060 0 0 0.4 0.4 {}
T {a copy of the replica's stack with its own
node, so that a gain step moves only the
channel's islands and never M2r} 4845 -780 0 0 0.2 0.2 {}
T {12 units, about 35 uA, which keeps the feed
saturated at ss, -20 C, 1.62 V} 4445 -880 0 0 0.2 0.2 {}
T {copy of M2 at lower density} 4445 -640 0 0 0.2 0.2 {}
T {low-threshold diode, so that VCAS stays
clear of VDD at 1.62 V and no longer
follows the supply after the trim} 4445 -520 0 0 0.2 0.2 {}
N 400 -960 400 -890 {}
N 340 -860 360 -860 {}
N 340 -860 340 -790 {}
N 340 -790 400 -790 {}
N 400 -830 400 -790 {}
N 400 -790 400 -700 {}
N 400 -860 510 -860 {}
N 510 -960 510 -860 {}
N 720 -960 720 -890 {}
N 660 -860 680 -860 {}
N 660 -860 660 -790 {}
N 720 -860 810 -860 {}
N 810 -960 810 -860 {}
N 720 -830 720 -480 {}
N 1200 -960 1200 -890 {}
N 1140 -860 1160 -860 {}
N 1140 -860 1140 -790 {}
N 1200 -860 1290 -860 {}
N 1290 -960 1290 -860 {}
N 1660 -960 1660 -890 {}
N 1600 -860 1620 -860 {}
N 1600 -860 1600 -790 {}
N 1660 -860 1750 -860 {}
N 1750 -960 1750 -860 {}
N 2120 -960 2120 -890 {}
N 2060 -860 2080 -860 {}
N 2060 -860 2060 -790 {}
N 2120 -860 2210 -860 {}
N 2210 -960 2210 -860 {}
N 2580 -960 2580 -890 {}
N 2520 -860 2540 -860 {}
N 2520 -860 2520 -790 {}
N 2580 -860 2670 -860 {}
N 2670 -960 2670 -860 {}
N 3040 -960 3040 -890 {}
N 2980 -860 3000 -860 {}
N 2980 -860 2980 -790 {}
N 3040 -860 3130 -860 {}
N 3130 -960 3130 -860 {}
N 3500 -960 3500 -890 {}
N 3440 -860 3460 -860 {}
N 3440 -860 3440 -790 {}
N 3500 -860 3590 -860 {}
N 3590 -960 3590 -860 {}
N 3500 -830 3500 -670 {}
N 3500 -610 3500 -480 {}
N 3500 -640 3590 -640 {}
N 3590 -860 3590 -640 {}
N 3040 -830 3040 -670 {}
N 3040 -610 3040 -480 {}
N 3040 -640 3130 -640 {}
N 3130 -860 3130 -640 {}
N 2580 -830 2580 -670 {}
N 2580 -610 2580 -480 {}
N 2580 -640 2670 -640 {}
N 2670 -860 2670 -640 {}
N 2120 -830 2120 -670 {}
N 2120 -610 2120 -480 {}
N 2120 -640 2210 -640 {}
N 2210 -860 2210 -640 {}
N 1660 -830 1660 -670 {}
N 1660 -610 1660 -480 {}
N 1660 -640 1750 -640 {}
N 1750 -860 1750 -640 {}
N 1200 -830 1200 -670 {}
N 1200 -610 1200 -480 {}
N 1200 -640 1290 -640 {}
N 1290 -860 1290 -640 {}
N 3330 -660 3330 -640 {}
N 3330 -640 3330 -620 {}
N 3330 -640 3460 -640 {}
N 3260 -690 3290 -690 {}
N 3260 -690 3260 -640 {}
N 3260 -640 3260 -590 {}
N 3260 -590 3290 -590 {}
N 3220 -640 3260 -640 {}
N 3330 -740 3330 -720 {}
N 3330 -690 3420 -690 {}
N 3420 -740 3420 -690 {}
N 3330 -740 3420 -740 {}
N 3330 -560 3330 -540 {}
N 3330 -590 3420 -590 {}
N 3420 -590 3420 -540 {}
N 3330 -540 3420 -540 {}
N 2870 -660 2870 -640 {}
N 2870 -640 2870 -620 {}
N 2870 -640 3000 -640 {}
N 2800 -690 2830 -690 {}
N 2800 -690 2800 -640 {}
N 2800 -640 2800 -590 {}
N 2800 -590 2830 -590 {}
N 2760 -640 2800 -640 {}
N 2870 -740 2870 -720 {}
N 2870 -690 2960 -690 {}
N 2960 -740 2960 -690 {}
N 2870 -740 2960 -740 {}
N 2870 -560 2870 -540 {}
N 2870 -590 2960 -590 {}
N 2960 -590 2960 -540 {}
N 2870 -540 2960 -540 {}
N 2410 -660 2410 -640 {}
N 2410 -640 2410 -620 {}
N 2410 -640 2540 -640 {}
N 2340 -690 2370 -690 {}
N 2340 -690 2340 -640 {}
N 2340 -640 2340 -590 {}
N 2340 -590 2370 -590 {}
N 2300 -640 2340 -640 {}
N 2410 -740 2410 -720 {}
N 2410 -690 2500 -690 {}
N 2500 -740 2500 -690 {}
N 2410 -740 2500 -740 {}
N 2410 -560 2410 -540 {}
N 2410 -590 2500 -590 {}
N 2500 -590 2500 -540 {}
N 2410 -540 2500 -540 {}
N 1950 -660 1950 -640 {}
N 1950 -640 1950 -620 {}
N 1950 -640 2080 -640 {}
N 1880 -690 1910 -690 {}
N 1880 -690 1880 -640 {}
N 1880 -640 1880 -590 {}
N 1880 -590 1910 -590 {}
N 1840 -640 1880 -640 {}
N 1950 -740 1950 -720 {}
N 1950 -690 2040 -690 {}
N 2040 -740 2040 -690 {}
N 1950 -740 2040 -740 {}
N 1950 -560 1950 -540 {}
N 1950 -590 2040 -590 {}
N 2040 -590 2040 -540 {}
N 1950 -540 2040 -540 {}
N 1490 -660 1490 -640 {}
N 1490 -640 1490 -620 {}
N 1490 -640 1620 -640 {}
N 1420 -690 1450 -690 {}
N 1420 -690 1420 -640 {}
N 1420 -640 1420 -590 {}
N 1420 -590 1450 -590 {}
N 1380 -640 1420 -640 {}
N 1490 -740 1490 -720 {}
N 1490 -690 1580 -690 {}
N 1580 -740 1580 -690 {}
N 1490 -740 1580 -740 {}
N 1490 -560 1490 -540 {}
N 1490 -590 1580 -590 {}
N 1580 -590 1580 -540 {}
N 1490 -540 1580 -540 {}
N 1030 -660 1030 -640 {}
N 1030 -640 1030 -620 {}
N 1030 -640 1160 -640 {}
N 960 -690 990 -690 {}
N 960 -690 960 -640 {}
N 960 -640 960 -590 {}
N 960 -590 990 -590 {}
N 920 -640 960 -640 {}
N 1030 -740 1030 -720 {}
N 1030 -690 1120 -690 {}
N 1120 -740 1120 -690 {}
N 1030 -740 1120 -740 {}
N 1030 -560 1030 -540 {}
N 1030 -590 1120 -590 {}
N 1120 -590 1120 -540 {}
N 1030 -540 1120 -540 {}
N 3920 -480 3920 -460 {}
N 3860 -430 3880 -430 {}
N 3860 -480 3860 -430 {}
N 3920 -400 3920 -380 {}
N 3920 -430 4010 -430 {}
N 4010 -430 4010 -380 {}
N 720 -480 1200 -480 {}
N 1200 -480 1660 -480 {}
N 1660 -480 2120 -480 {}
N 2120 -480 2580 -480 {}
N 2580 -480 3040 -480 {}
N 3040 -480 3500 -480 {}
N 3500 -480 3860 -480 {}
N 3860 -480 3920 -480 {}
N 3920 -480 4040 -480 {}
N 4340 -960 4340 -890 {}
N 4280 -860 4300 -860 {}
N 4280 -860 4280 -790 {}
N 4340 -860 4430 -860 {}
N 4430 -960 4430 -860 {}
N 4340 -830 4340 -740 {}
N 4340 -740 4340 -680 {}
N 4340 -680 4340 -650 {}
N 4220 -740 4340 -740 {}
N 4280 -620 4300 -620 {}
N 4280 -680 4280 -620 {}
N 4280 -680 4340 -680 {}
N 4340 -590 4340 -560 {}
N 4340 -560 4340 -530 {}
N 4280 -500 4300 -500 {}
N 4280 -560 4280 -500 {}
N 4280 -560 4340 -560 {}
N 4340 -470 4340 -380 {}
N 4340 -620 4430 -620 {}
N 4430 -620 4430 -500 {}
N 4430 -500 4430 -380 {}
N 4340 -500 4430 -500 {}
N 100 -960 400 -960 {}
N 400 -960 510 -960 {}
N 510 -960 720 -960 {}
N 720 -960 810 -960 {}
N 810 -960 1200 -960 {}
N 1200 -960 1290 -960 {}
N 1290 -960 1660 -960 {}
N 1660 -960 1750 -960 {}
N 1750 -960 2120 -960 {}
N 2120 -960 2210 -960 {}
N 2210 -960 2580 -960 {}
N 2580 -960 2670 -960 {}
N 2670 -960 3040 -960 {}
N 3040 -960 3130 -960 {}
N 3130 -960 3500 -960 {}
N 3500 -960 3590 -960 {}
N 3590 -960 4340 -960 {}
N 4340 -960 4430 -960 {}
N 100 -380 3920 -380 {}
N 3920 -380 4010 -380 {}
N 4010 -380 4340 -380 {}
N 4340 -380 4430 -380 {}
N 340 -790 400 -790 {}
N 400 -790 560 -790 {}
N 560 -790 660 -790 {}
N 660 -790 1140 -790 {}
N 1140 -790 1600 -790 {}
N 1600 -790 2060 -790 {}
N 2060 -790 2520 -790 {}
N 2520 -790 2980 -790 {}
N 2980 -790 3440 -790 {}
N 3440 -790 4180 -790 {}
N 4180 -790 4280 -790 {}
N 560 -815 560 -790 {}
N 4180 -815 4180 -790 {}
N 4740 -960 4740 -890 {}
N 4680 -860 4700 -860 {}
N 4680 -860 4680 -790 {}
N 4740 -860 4830 -860 {}
N 4830 -960 4830 -860 {}
N 4740 -830 4740 -740 {}
N 4740 -740 4740 -680 {}
N 4740 -680 4740 -650 {}
N 4620 -740 4740 -740 {}
N 4680 -620 4700 -620 {}
N 4680 -680 4680 -620 {}
N 4680 -680 4740 -680 {}
N 4740 -590 4740 -560 {}
N 4740 -560 4740 -530 {}
N 4680 -500 4700 -500 {}
N 4680 -560 4680 -500 {}
N 4680 -560 4740 -560 {}
N 4740 -470 4740 -380 {}
N 4740 -620 4830 -620 {}
N 4830 -620 4830 -500 {}
N 4830 -500 4830 -380 {}
N 4740 -500 4830 -500 {}
N 4430 -960 4740 -960 {}
N 4740 -960 4830 -960 {}
N 4430 -380 4740 -380 {}
N 4740 -380 4830 -380 {}
N 4580 -790 4680 -790 {}
N 4580 -815 4580 -790 {}
C {devices/iopin.sym} 100 -960 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {devices/iopin.sym} 100 -380 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {devices/ipin.sym} 920 -640 0 0 {name=p3 lab=B0 sim_pinnumber=3}
C {devices/ipin.sym} 1380 -640 0 0 {name=p4 lab=B1 sim_pinnumber=4}
C {devices/ipin.sym} 1840 -640 0 0 {name=p5 lab=B2 sim_pinnumber=5}
C {devices/ipin.sym} 2300 -640 0 0 {name=p6 lab=B3 sim_pinnumber=6}
C {devices/ipin.sym} 2760 -640 0 0 {name=p7 lab=B4 sim_pinnumber=7}
C {devices/ipin.sym} 3220 -640 0 0 {name=p8 lab=HALF sim_pinnumber=8}
C {devices/iopin.sym} 4040 -480 0 0 {name=p9 lab=VBIAS sim_pinnumber=9}
C {devices/iopin.sym} 4220 -740 0 1 {name=p10 lab=VCAS sim_pinnumber=10}
C {devices/iopin.sym} 4620 -740 0 1 {name=p11 lab=VCAS1 sim_pinnumber=11}
C {devices/iopin.sym} 400 -700 0 0 {name=p12 lab=PGATE sim_pinnumber=12}
C {sky130_fd_pr/pfet_01v8.sym} 380 -860 0 0 {name=MPDIODE L=1 W=7 nf=7 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -860 0 0 {name=MBASE L=1 W=53 nf=53 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -860 0 0 {name=MUNIT0 L=1 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -860 0 0 {name=MUNIT1 L=1 W=2 nf=2 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -860 0 0 {name=MUNIT2 L=1 W=4 nf=4 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -860 0 0 {name=MUNIT3 L=1 W=8 nf=8 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3020 -860 0 0 {name=MUNIT4 L=1 W=16 nf=16 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3480 -860 0 0 {name=MHALF L=1 W=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3480 -640 0 0 {name=MSWITCH[5] L=0.15 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3020 -640 0 0 {name=MSWITCH[4] L=0.15 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -640 0 0 {name=MSWITCH[3] L=0.15 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -640 0 0 {name=MSWITCH[2] L=0.15 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -640 0 0 {name=MSWITCH[1] L=0.15 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -640 0 0 {name=MSWITCH[0] L=0.15 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3310 -690 0 0 {name=MINVP[5] L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2850 -690 0 0 {name=MINVP[4] L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2390 -690 0 0 {name=MINVP[3] L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1930 -690 0 0 {name=MINVP[2] L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1470 -690 0 0 {name=MINVP[1] L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1010 -690 0 0 {name=MINVP[0] L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3310 -590 0 0 {name=MINVN[5] L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3330 -740 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 3330 -540 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2850 -590 0 0 {name=MINVN[4] L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2870 -740 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 2870 -540 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2390 -590 0 0 {name=MINVN[3] L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2410 -740 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 2410 -540 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1930 -590 0 0 {name=MINVN[2] L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1950 -740 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1950 -540 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1470 -590 0 0 {name=MINVN[1] L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1490 -740 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1490 -540 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1010 -590 0 0 {name=MINVN[0] L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1030 -740 0 0 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 1030 -540 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -430 0 0 {name=MDIODE L=0.3 W=6 nf=2 sa=0.29 sb=0.29 sd=0.29 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4320 -860 0 0 {name=MCASFEED L=1 W=12 nf=12 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4320 -620 0 0 {name=MCASTOP L=0.3 W=12 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4320 -500 0 0 {name=MCASBOTTOM L=0.3 W=12 nf=4 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4720 -860 0 0 {name=MCASFEED1 L=1 W=12 nf=12 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4720 -620 0 0 {name=MCASTOP1 L=0.3 W=12 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4720 -500 0 0 {name=MCASBOTTOM1 L=0.3 W=12 nf=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4580 -815 0 1 {name=l72 lab=PGATE}
C {devices/lab_pin.sym} 560 -815 0 1 {name=l70 lab=PGATE}
C {devices/lab_pin.sym} 4180 -815 0 1 {name=l71 lab=PGATE}
