* Knivel analog level: every block of the LNA and its trim loop, without the logic.
* VDDREP feeds only the replica, so that a bench can read the replica current outside the drawn core.
.subckt knivel_analog VDD VSS VDDREP RFIN RFOUT VREF B4 B3 B2 B1 B0 HALF CMPCLK CMP

* DRAWN CORE AND COILS
xcore RFIN SRC OUT VDD VDDREP VSS B0 B1 B2 B3 B4 HALF VBIAS VCAS REP knivel_core
xcoils SRC OUT VDD VSS knivel_coils
xtune OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamp OUT VDD VSS sky130_fd_pr__res_high_po_5p73 l=1.9

* TRIM LOOP
xcomparator VDD VSS CMPCLK REP VREF CMP comparator

* Equal MIMs on both comparator inputs turn its kickback into common mode.
xrepcap REP VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrefcap VREF VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcasbypass VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* OUTPUT BUFFER
xbuffer VDD VSS OUT RFOUT VBIAS buffer

* SUPPLY DECOUPLING
xdecouple0 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple3 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple4 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple5 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple6 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple7 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends knivel_analog
