* Lumped coil: series loss set for its Q at 2.44 GHz and kept down to DC,
* with one shunt capacitor for the self-resonance.
.subckt coil A B inductance=1n quality=10 resonance=20g
L1 A MID {inductance}
R1 MID B {6.283185307*2.44e9*inductance/quality}
C1 A B {1/((6.283185307*resonance)**2*inductance)}
.ends coil

* Knivel's own coils: Ls from the core's source to VSS, Lout from VDD to the cascode drain.
.subckt knivel_coils SRC OUT VDD VSS
xsource SRC VSS coil inductance=1n quality=10 resonance=25g
xload VDD OUT coil inductance=2n quality=10 resonance=15g
.ends knivel_coils
