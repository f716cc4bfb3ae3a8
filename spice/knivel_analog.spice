* Knivel analog level: every block of the LNA and its trim loop, without the logic.
* VDDREP feeds only the replica, so that a bench can read the replica current outside the drawn core.
.subckt knivel_analog VDD VSS VDDREP RFIN RFOUT VREF B4 B3 B2 B1 B0 HALF CMPCLK CMP
+ THROUGH4 THROUGH2 THROUGH1 DUMP4 DUMP2 DUMP1

* DRAWN CORE AND COILS
* The dump islands' drains return to the VDD node of Lout.
xcore RFIN SRC OUT VDD VDDREP VSS B0 B1 B2 B3 B4 HALF VBIAS VCAS REP VDD VCAS1
+ THROUGH1 THROUGH2 THROUGH4 DUMP1 DUMP2 DUMP4 VREF FORCE SENSE MILLER DRIVE knivel_core
xcoils SRC OUT VDD VSS knivel_coils
* The tuning MIM and the damping resistor return to VDD beside Lout, so that the tank's
* current stays on the die. The resistor is 2.3 um long (198 ohm), which keeps the gain at
* ff, 85 C, 1.98 V half a dB above 15 dB in the package.
xtune OUT VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamp OUT VDD VSS sky130_fd_pr__res_high_po_5p73 l=2.3

* REFERENCE LOOP
* The OTA senses FORCE through a 0 V source, where the loop bench injects its test signal.
* The Miller MIM and its zero resistor sit outside the drawn core, beside the other MIMs.
vloop FORCE SENSE dc 0
xzero MILLER MILLERZERO VSS sky130_fd_pr__res_high_po_0p35 l=8
xmiller MILLERZERO DRIVE sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* TRIM LOOP
xcomparator VDD VSS CMPCLK REP VREF CMP comparator

* Equal MIMs on both comparator inputs turn its kickback into common mode.
xrepcap REP VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrefcap VREF VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcasbypass VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* CHANNEL CASCODE BYPASS
xchannelbypass0 VCAS1 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xchannelbypass1 VCAS1 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xchannelbypass2 VCAS1 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xchannelbypass3 VCAS1 VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* OUTPUT BUFFER
xbuffer VDD VSS OUT RFOUT VBIAS buffer

* SUPPLY DECOUPLING
* 40 pF in all, half of it through 8 ohm, which damps the supply bond wire's resonance with
* the decoupling near 0.8 GHz from about 270 ohm to under 20 ohm.
xdecouple0 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple3 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple4 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple5 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple6 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple7 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple8 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple9 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple10 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamping VDD DAMPED sky130_fd_pr__res_generic_po w=10 l=1.65
xdamped0 DAMPED VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamped1 DAMPED VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamped2 DAMPED VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamped3 DAMPED VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamped4 DAMPED VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamped5 DAMPED VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamped6 DAMPED VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamped7 DAMPED VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamped8 DAMPED VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamped9 DAMPED VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdamped10 DAMPED VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends knivel_analog
