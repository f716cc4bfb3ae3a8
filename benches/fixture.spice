* Board, package and mixer around the IP, shared by every bench.

* PACKAGE
* Each supply pin reaches the board's supply through its own bond wire, and the paddle's
* downbonds take VSS to the board's ground. downbond is raised for the stability margin run.
.subckt package SUPPLY REPSUPPLY VDD VDDREP VSS downbond=0.1n
lvdd SUPPLY VDDWIRE 1n
rvdd VDDWIRE VDD 0.1
lvddrep REPSUPPLY REPWIRE 1n
rvddrep REPWIRE VDDREP 0.1
lvss VSS 0 {downbond}
.ends package

* RF INPUT
* Board DC block and the off-chip Lg with a Q of 30 return to the board's ground, while the
* bare-pad estimate sits on the die and returns to the IP's VSS.
.subckt board_input PORT RFIN VSS
cblock PORT LGIN 10p
llg LGIN LGLOSS 10.7n
rlg LGLOSS RFIN {6.283185307*2.44e9*10.7n/30}
cpad RFIN VSS 50f
.ends board_input

* Mixer input: 200 fF in parallel with 1 kOhm at 2.44 GHz, from kit parts, on the die.
* The resistor returns through a 10 pF MIM so that it takes no bias current.
.subckt mixer_input IN VSS
xcap IN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xres IN RETURN VSS sky130_fd_pr__res_high_po_1p41 l=3.13
xblock RETURN VSS sky130_fd_pr__cap_mim_m3_1 w=71 l=71
.ends mixer_input
