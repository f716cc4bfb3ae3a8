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
B 5 -152.5 -32.5 -147.5 -27.5 {name=VREF dir=in sim_pinnumber=3}
L 4 -150 -30 -130 -30 {}
T {VREF} -125 -34 0 0 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=FORCE dir=inout sim_pinnumber=4}
L 7 150 -50 130 -50 {}
T {FORCE} 125 -54 0 1 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=SENSE dir=in sim_pinnumber=5}
L 4 -150 10 -130 10 {}
T {SENSE} -125 6 0 0 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=MILLER dir=inout sim_pinnumber=6}
L 7 150 -10 130 -10 {}
T {MILLER} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=DRIVE dir=inout sim_pinnumber=7}
L 7 150 30 130 30 {}
T {DRIVE} 125 26 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=PGATE dir=inout sim_pinnumber=8}
L 7 150 60 130 60 {}
T {PGATE} 125 56 0 1 0.2 0.2 {}
