v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 135 -92 0 0 0.2 0.2 {}
P 4 5 130 -80 -130 -80 -130 80 130 80 130 -80 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=VDD dir=inout sim_pinnumber=1}
L 7 -60 -100 -60 -80 {}
T {VDD} -60 -76 0 0 0.2 0.2 {hcenter=true}
B 5 -62.5 97.5 -57.5 102.5 {name=VSS dir=inout sim_pinnumber=2}
L 7 -60 100 -60 80 {}
T {VSS} -60 64 0 0 0.2 0.2 {hcenter=true}
B 5 -152.5 -52.5 -147.5 -47.5 {name=B0 dir=in sim_pinnumber=3}
L 4 -150 -50 -130 -50 {}
T {B0} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=B1 dir=in sim_pinnumber=4}
L 4 -150 -30 -130 -30 {}
T {B1} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=B2 dir=in sim_pinnumber=5}
L 4 -150 -10 -130 -10 {}
T {B2} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=B3 dir=in sim_pinnumber=6}
L 4 -150 10 -130 10 {}
T {B3} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=B4 dir=in sim_pinnumber=7}
L 4 -150 30 -130 30 {}
T {B4} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=HALF dir=in sim_pinnumber=8}
L 4 -150 50 -130 50 {}
T {HALF} -125 46 0 0 0.2 0.2 {}
B 5 57.5 -102.5 62.5 -97.5 {name=VBIAS dir=inout sim_pinnumber=9}
L 7 60 -100 60 -80 {}
T {VBIAS} 60 -76 0 0 0.2 0.2 {hcenter=true}
B 5 57.5 97.5 62.5 102.5 {name=VCAS dir=inout sim_pinnumber=10}
L 7 60 100 60 80 {}
T {VCAS} 60 64 0 0 0.2 0.2 {hcenter=true}
B 5 97.5 97.5 102.5 102.5 {name=VCAS1 dir=inout sim_pinnumber=11}
L 7 100 100 100 80 {}
T {VCAS1} 100 64 0 0 0.2 0.2 {hcenter=true}
B 5 147.5 -2.5 152.5 2.5 {name=PGATE dir=inout sim_pinnumber=12}
L 7 150 0 130 0 {}
T {PGATE} 125 -4 0 1 0.2 0.2 {}
