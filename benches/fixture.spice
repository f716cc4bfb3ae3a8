* Board and mixer around the IP, shared by every bench.

* RF input: board DC block, off-chip Lg with a Q of 30, bare-pad estimate
.subckt board_input PORT RFIN
cblock PORT LGIN 10p
llg LGIN LGLOSS 10.8n
rlg LGLOSS RFIN {6.283185307*2.44e9*10.8n/30}
cpad RFIN 0 50f
.ends board_input

* Mixer input: 200 fF in parallel with 1 kOhm at 2.44 GHz, from kit parts.
* The resistor returns through a 10 pF MIM so that it takes no bias current.
.subckt mixer_input IN
xcap IN 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xres IN RETURN 0 sky130_fd_pr__res_high_po_1p41 l=3.13
xblock RETURN 0 sky130_fd_pr__cap_mim_m3_1 w=71 l=71
.ends mixer_input
