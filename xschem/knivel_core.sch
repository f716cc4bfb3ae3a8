v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} 40 -900 0 0 0.4 0.4 {}
C {devices/iopin.sym} 60 -840 0 0 {name=p1 lab=RFG sim_pinnumber=1}
C {devices/iopin.sym} 60 -810 0 0 {name=p2 lab=SRC sim_pinnumber=2}
C {devices/iopin.sym} 60 -780 0 0 {name=p3 lab=OUT sim_pinnumber=3}
C {devices/iopin.sym} 60 -750 0 0 {name=p4 lab=VDD sim_pinnumber=4}
C {devices/iopin.sym} 60 -720 0 0 {name=p5 lab=VDDREP sim_pinnumber=5}
C {devices/iopin.sym} 60 -690 0 0 {name=p6 lab=VSS sim_pinnumber=6}
C {devices/ipin.sym} 60 -660 0 0 {name=p7 lab=B0 sim_pinnumber=7}
C {devices/ipin.sym} 60 -630 0 0 {name=p8 lab=B1 sim_pinnumber=8}
C {devices/ipin.sym} 60 -600 0 0 {name=p9 lab=B2 sim_pinnumber=9}
C {devices/ipin.sym} 60 -570 0 0 {name=p10 lab=B3 sim_pinnumber=10}
C {devices/ipin.sym} 60 -540 0 0 {name=p11 lab=B4 sim_pinnumber=11}
C {devices/ipin.sym} 60 -510 0 0 {name=p12 lab=HALF sim_pinnumber=12}
C {devices/iopin.sym} 60 -480 0 0 {name=p13 lab=VBIAS sim_pinnumber=13}
C {devices/iopin.sym} 60 -450 0 0 {name=p14 lab=VCAS sim_pinnumber=14}
C {devices/iopin.sym} 60 -420 0 0 {name=p15 lab=REP sim_pinnumber=15}
C {lna_core.sym} 500 -700 0 0 {name=xcore}
C {devices/lab_pin.sym} 650 -750 0 1 {name=l1 lab=RFG}
C {devices/lab_pin.sym} 650 -730 0 1 {name=l2 lab=SRC}
C {devices/lab_pin.sym} 650 -710 0 1 {name=l3 lab=OUT}
C {devices/lab_pin.sym} 650 -690 0 1 {name=l4 lab=VBIAS}
C {devices/lab_pin.sym} 650 -670 0 1 {name=l5 lab=VCAS}
C {devices/lab_pin.sym} 650 -650 0 1 {name=l6 lab=VSS}
C {replica.sym} 500 -450 0 0 {name=xreplica}
C {devices/lab_pin.sym} 650 -490 0 1 {name=l7 lab=VDDREP}
C {devices/lab_pin.sym} 650 -470 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 650 -450 0 1 {name=l9 lab=VBIAS}
C {devices/lab_pin.sym} 650 -430 0 1 {name=l10 lab=VCAS}
C {devices/lab_pin.sym} 650 -410 0 1 {name=l11 lab=REP}
C {bias_dac.sym} 500 -200 0 0 {name=xdac}
C {devices/lab_pin.sym} 650 -250 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 650 -230 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 650 -210 0 1 {name=l14 lab=VBIAS}
C {devices/lab_pin.sym} 650 -190 0 1 {name=l15 lab=VCAS}
C {devices/lab_pin.sym} 350 -250 0 0 {name=l16 lab=B0}
C {devices/lab_pin.sym} 350 -230 0 0 {name=l17 lab=B1}
C {devices/lab_pin.sym} 350 -210 0 0 {name=l18 lab=B2}
C {devices/lab_pin.sym} 350 -190 0 0 {name=l19 lab=B3}
C {devices/lab_pin.sym} 350 -170 0 0 {name=l20 lab=B4}
C {devices/lab_pin.sym} 350 -150 0 0 {name=l21 lab=HALF}
