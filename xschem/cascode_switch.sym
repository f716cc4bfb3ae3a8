v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -72 0 0 0.2 0.2 {}
P 4 5 100 -60 -100 -60 -100 60 100 60 100 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout sim_pinnumber=1}
L 7 0 -80 0 -60 {}
T {VDD} 0 -56 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=2}
L 7 0 80 0 60 {}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -2.5 -117.5 2.5 {name=ENABLE dir=in sim_pinnumber=3}
L 4 -120 0 -100 0 {}
T {ENABLE} -95 -4 0 0 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=VCAS dir=inout sim_pinnumber=4}
L 7 120 -30 100 -30 {}
T {VCAS} 95 -34 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=GATE dir=inout sim_pinnumber=5}
L 7 120 30 100 30 {}
T {GATE} 95 26 0 1 0.2 0.2 {}
