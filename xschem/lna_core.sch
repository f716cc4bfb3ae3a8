v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} 40 -700 0 0 0.4 0.4 {}
T {CASCODE} 400 -700 0 0 0.4 0.4 {}
T {same L and 3 um fingers as M1, so M2r copies it at 1/8} 560 -575 0 0 0.2 0.2 {}
T {36 um2 of gate: gm/Id near 8 at 4 mA keeps Vgs under 0.95 V,
and Cgs of about 200 fF with the pad sets the input Q near 3} 560 -435 0 0 0.2 0.2 {}
T {GATE BIAS} 400 -300 0 0 0.4 0.4 {}
T {50 kOhm keeps its noise current small against the source} 560 -235 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} 900 -700 0 0 0.4 0.4 {}
T {output wire to coil and buffer} 1000 -615 0 0 0.2 0.2 {}
T {gate wire from pad} 1000 -475 0 0 0.2 0.2 {}
C {devices/iopin.sym} 60 -640 0 0 {name=p1 lab=RFG sim_pinnumber=1}
C {devices/iopin.sym} 60 -610 0 0 {name=p2 lab=SRC sim_pinnumber=2}
C {devices/iopin.sym} 60 -580 0 0 {name=p3 lab=OUT sim_pinnumber=3}
C {devices/iopin.sym} 60 -550 0 0 {name=p4 lab=VBIAS sim_pinnumber=4}
C {devices/iopin.sym} 60 -520 0 0 {name=p5 lab=VCAS sim_pinnumber=5}
C {devices/iopin.sym} 60 -490 0 0 {name=p6 lab=VSS sim_pinnumber=6}
C {sky130_fd_pr/nfet_01v8.sym} 480 -560 0 0 {name=M2[7:0]
L=0.25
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
C {devices/lab_pin.sym} 500 -590 0 1 {name=l1 lab=OUT}
C {devices/lab_pin.sym} 460 -560 0 0 {name=l2 lab=VCAS}
C {devices/lab_pin.sym} 500 -530 0 1 {name=l3 lab=DRAIN1}
C {devices/lab_pin.sym} 500 -560 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -420 0 0 {name=M1[7:0]
L=0.25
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
C {devices/lab_pin.sym} 500 -450 0 1 {name=l5 lab=DRAIN1}
C {devices/lab_pin.sym} 460 -420 0 0 {name=l6 lab=RFG}
C {devices/lab_pin.sym} 500 -390 0 1 {name=l7 lab=SRC}
C {devices/lab_pin.sym} 500 -420 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 -220 0 0 {name=RBIAS
L=49.4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -250 0 1 {name=l9 lab=VBIAS}
C {devices/lab_pin.sym} 480 -190 0 1 {name=l10 lab=RFG}
C {devices/lab_pin.sym} 460 -220 0 0 {name=l11 lab=VSS}
C {devices/capa.sym} 960 -600 0 0 {name=CWOUT value=10f}
C {devices/lab_pin.sym} 960 -630 0 1 {name=l12 lab=OUT}
C {devices/lab_pin.sym} 960 -570 0 1 {name=l13 lab=VSS}
C {devices/capa.sym} 960 -460 0 0 {name=CWRFG value=10f}
C {devices/lab_pin.sym} 960 -490 0 1 {name=l14 lab=RFG}
C {devices/lab_pin.sym} 960 -430 0 1 {name=l15 lab=VSS}
