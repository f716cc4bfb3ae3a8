v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 135 -72 0 0 0.2 0.2 {}
P 4 5 130 -60 -130 -60 -130 60 130 60 130 -60 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=RFG dir=inout sim_pinnumber=1}
L 7 -150 0 -130 0 {}
T {RFG} -125 -4 0 0 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=SRC dir=inout sim_pinnumber=2}
L 7 150 20 130 20 {}
T {SRC} 125 16 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=OUT dir=inout sim_pinnumber=3}
L 7 150 -20 130 -20 {}
T {OUT} 125 -24 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VBIAS dir=inout sim_pinnumber=4}
L 7 0 -80 0 -60 {}
T {VBIAS} 0 -56 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 77.5 2.5 82.5 {name=VCAS dir=inout sim_pinnumber=5}
L 7 0 80 0 60 {}
T {VCAS} 0 44 0 0 0.2 0.2 {hcenter=true}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout sim_pinnumber=6}
L 7 80 80 80 60 {}
T {VSS} 80 44 0 0 0.2 0.2 {hcenter=true}
B 5 147.5 -52.5 152.5 -47.5 {name=DRAIN3 dir=inout sim_pinnumber=7}
L 7 150 -50 130 -50 {}
T {DRAIN3} 125 -54 0 1 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=GATE2[7:1] dir=inout sim_pinnumber=8}
L 7 -80 -80 -80 -60 {}
T {GATE2[7:1]} -80 -56 0 0 0.2 0.2 {hcenter=true}
B 5 -82.5 77.5 -77.5 82.5 {name=GATE3[6:0] dir=inout sim_pinnumber=9}
L 7 -80 80 -80 60 {}
T {GATE3[6:0]} -80 44 0 0 0.2 0.2 {hcenter=true}
