v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 135 -72 0 0 0.2 0.2 {}
P 4 5 130 -60 -130 -60 -130 60 130 60 130 -60 {}
B 5 57.5 -82.5 62.5 -77.5 {name=VDD dir=inout sim_pinnumber=1}
L 7 60 -80 60 -60 {}
T {VDD} 60 -56 0 0 0.2 0.2 {hcenter=true}
B 5 57.5 77.5 62.5 82.5 {name=VSS dir=inout sim_pinnumber=2}
L 7 60 80 60 60 {}
T {VSS} 60 44 0 0 0.2 0.2 {hcenter=true}
B 5 -62.5 -82.5 -57.5 -77.5 {name=VBIAS dir=inout sim_pinnumber=3}
L 7 -60 -80 -60 -60 {}
T {VBIAS} -60 -56 0 0 0.2 0.2 {hcenter=true}
B 5 -62.5 77.5 -57.5 82.5 {name=VCAS dir=inout sim_pinnumber=4}
L 7 -60 80 -60 60 {}
T {VCAS} -60 44 0 0 0.2 0.2 {hcenter=true}
B 5 147.5 -2.5 152.5 2.5 {name=REP dir=inout sim_pinnumber=5}
L 7 150 0 130 0 {}
T {REP} 125 -4 0 1 0.2 0.2 {}
