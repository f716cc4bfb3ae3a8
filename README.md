# Knivel

Knivel is a 2.4 GHz low-noise amplifier for the receiver of a wearable health-patch radio, on SKY130. It is an nfet cascode with inductive source degeneration and an inductor load, running 4 mA, followed by a 1 mA source follower that drives the mixer input. A 2-bit gain step at the pins GAIN1 and GAIN0 lowers the gain by 6, 12 or 18 dB for strong nearby transmitters, without touching the input match or the trimmed bias.

The input match depends on the core current, because the real part of Zin is gm·Ls/Cgs. Knivel therefore trims its bias once at start-up. A 1:8 replica of the cascode, biased from the same node as the core, carries its current through a 1 kΩ res_high_po resistor Rrep. A StrongARM comparator compares the drop across Rrep with the 0.5 V reference from the board, and a successive-approximation search sets the 5-bit current DAC that feeds the core mirror. The core then runs at 8·Vref/Rrep at every corner.

The DAC's unit current comes from a bias reference in the drawn core. A two-stage OTA holds the bottom of Rref, 24 kΩ of res_high_po from VDD, at VREF through the nfet MREG, and MCOPY on the same gate feeds the DAC's pfet diode. The OTA's input pair runs in strong inversion, so that at power-up the reference settles before the search's first decision, 27 clocks after the release of RST_N. The unit current is therefore 0.5 V/Rref, one code step is about 1.4% of the core current, and the trimmed current holds when the supply and the temperature move after the search. VREF must stay present for as long as the LNA runs.

The gain step steers the cascode's current. The cascode is a row of identical six-finger islands on M1's drain: eight (M2) drain into the output tank and seven (M3) dump into VDD. In every mode exactly eight islands conduct, 8, 4, 2 or 1 of them into the tank, so M1's current and drain voltage do not move. Each switched island's gate reaches the channel's own cascode bias VCAS1 through a 48 µm pfet and is pulled to VSS by a shunt nfet when off. The logic decodes the pins into six group enables without a register, and holds full gain while the trim search runs.

The cascode islands, the bias mirror with its DAC unit array, the replica with its resistors, the bias reference and the gain-step switches form the drawn core, knivel_core. The reference's Miller MIM and its zero resistor sit outside it, beside the other MIMs. It is laid out in Magic with M1 and M1r in one row of nine identical six-finger islands, M1r at the centre, and M2 with M2r the same above them, followed by the seven M3 islands in the same row. Every sign-off bench simulates its extracted netlist.

Every bench also sees the IP in its package. VDD and VDDREP each reach the board's supply through a bond wire of 1 nH and 0.1 Ω, and VSS reaches the board's ground through 0.1 nH of paddle downbonds. The output tank closes on VDD beside Lout, so its current stays on the die, and 40 pF of decoupling sits between VDD and VSS, half of it through 8 Ω to damp the resonance of the wire with the decoupling.

## Block diagram

```
             board                        knivel
 50 ohm --[10 pF]--[Lg 10.7 nH, Q 30]-- RFIN --+-- knivel_core: M1 ... M2 -- OUT --+-- buffer --> RFOUT --> mixer input
                                               |      |                           |
                                          pad 50 fF   Ls 1.0 nH, Q 10         Lout 2 nH, Q 10, 1.8 pF, 200 ohm to VDD
 board supply --[1 nH, 0.1 ohm]-- VDD (and the same to VDDREP), 40 pF to VSS, half through 8 ohm
 board ground --[0.1 nH]-- VSS
                                                      ^ VBIAS through Rbias (55 kOhm)
                                               M3 dump islands on M1's drain --> VDD
 CLK, RST_N --> knivel_sar --TRIM4..0, HALF--> bias DAC --VBIAS, VCAS--> replica --REP--> comparator INP
 GAIN1, GAIN0 -->   |   \--cmp_clk----------------------------------------------------------> comparator CLK
                    |   \--THROUGH1,2,4, DUMP1,2,4--> island gate switches (VCAS1 or VSS)
                    +---- cmp <------------------------------------------------------------- comparator OUT
 VREF (0.5 V below VDD, through 1 kOhm) ------------------------------------------------------> comparator INN
      \--> bias reference: OTA holds FORCE at VREF, Rref 24 kOhm from VDD, MCOPY --> DAC unit current 0.5 V/Rref
```

## Results

The Knivel datasheet gives the pins, the start-up sequence, the gain step, the bias reference and every figure at each corner and in each mode, with the trimmed and untrimmed current, the model's agreement and parameters, IIP3, the input compression point, the flow's timing and the main plots. Its figures come from the `signoff run` of CI (`bash .ci/run`) on a clean clone of commit fad01b9, which took 23 min 41 s on 8 cores and exited with code 0. knivel_core is simulated from its extracted layout (capacitance only), while the comparator, the buffer and the synthesised logic are simulated from their schematics. signoff labels such a mixed run "on the schematic". The run ends with these verdict lines:

```
SIGNOFF OPEN knivel (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
SIGNOFF PASS knivel_core: 6 passed; not applicable: lef, rebuilt, goals
```

| Configuration | Verdict | Worst figures |
|---|---|---|
| `signoff/knivel.toml` | SIGNOFF OPEN | in the package, mode 00: gain 15.75 dB, S11 −19.59 dB, NF 3.11 dB, mu 1.25 (also with the downbonds at 0.2 nH, where the largest \|S11\| is 0.99983), trim error −2.63% to +3.11% over 150 mismatch samples, 32 calibration clocks, 6.00 mA at tt, model gain error 0.129 dB. Bias reference: supply drift −2.29% to +2.57%, temperature drift −2.04% to +2.72%, phase margin 69.0° or more, codes 9 to 21 over the mismatch run at every corner with a sigma of 2.21 to 2.42 codes. Gain step: steps of 6.09 to 6.15, 11.96 to 12.24 and 17.65 to 18.37 dB, S11 −20.27 dB or better and mu 1.25 or more in every mode, core current within 0.0059% of mode 00, step time 14.85 ns or less, decode delay 1.89 ns, model gain error 0.745 dB or less. Flow: 0 route violations, setup slack 0.00 ns (the comparator clock latch borrows 1.37 ns and keeps 48.98 ns, the other paths keep 8.89 ns), hold slack 0.21 ns. Open: trim_error_3sigma at ss, −20 C (+5.14% against ±5%), and the noise figure rows of modes 01, 10 and 11, which miss at ss, 85 C (6.51, 10.62 and 15.24 dB against 6, 9 and 14 dB) and at ff, 85 C (6.16, 10.33 and 15.20 dB) |
| `signoff/knivel_core.toml` | SIGNOFF PASS | DRC clean, LVS matched (160 devices, 28 ports), core to replica ratio 7.915 to 8.035 |

Gain is the voltage at the mixer input over the available voltage of the 50 Ω source, half its EMF.

No row that enters the verdict is missed outside `signoff/pending`, and the stretch rows below do not enter it. The four open rows stand in `signoff/pending` with this run's figures, each after three recorded attempts.

- The noise figure rows of the low modes miss because in those modes the tank, the buffer and the through islands' own noise stay at the output while the signal falls by the step (design notes, Gain step).
- Row trim_error_3sigma misses because the core to replica ratio's own mismatch and the slow to fast spread of its mean leave no room inside ±5% (design notes, Reference that holds after the trim, Trim spread against 5%).

The whole bench, which calibrates the extracted circuit from power-up, chooses the search decks' code at every corner (datasheet, Bias reference, Start-up).

The stretch rows print these figures.

- S11 at tt at −24.5 dB (target −10 dB).
- The untrimmed current at −6.38% to +6.93% with the code held at 15 (target ±8%, met in all 150 samples).
- The trim code's sigma at 2.21 to 2.42 codes over the five corners (no limit).
- IIP3 has no bench in CI. On the design before the bias reference, in the package, `make iip3` recorded −6.36 dBm at tt in mode 00 on the extracted core (target −10 dBm), and `make p1db` recorded an input 1 dB compression point of −16.62 dBm in mode 00 and −10.29 dBm in mode 11. Neither has been rerun on this design.

![knivel_core layout](doc/knivel_core.png)

## Tools

The project needs the tools of a `chip` machine, where they are installed: ngspice 45, xschem, Magic, Netgen, KLayout, Yosys with read_slang, Icarus Verilog 13, OpenVAF, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl 8.6 with tcltest and tcllib (whose least squares and complex arithmetic the model fit uses, from Debian's package tcllib, which CI installs), and the SKY130 kit under `$PDK_ROOT`. `make datasheet` also needs gnuplot, from Debian's package gnuplot-nox, which CI does not install because CI does not draw the plots. The project also needs `signoff`, the sign-off command of this machine, which judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. `signoff/pending` lists every item that keeps a configuration open: today the three noise figure rows of the low gain modes and the trim error's mean ± 3 sigma row.

## Use

On a fresh machine two commands do all the set-up and work:

```
make run        # builds the netlists, the layout and the logic, then runs the whole circuit at typical
bash .ci/run    # installs what is missing, then runs make check
```

`make check` builds everything from source, runs the tcltest suite (`tclsh tests/all.tcl`), runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. These targets run outside CI:

| Target | Runs | Time |
|---|---|---|
| `make iip3` | two-tone bench at tt on the extracted core, three powers, in each gain mode, `benches/records.toml` | 43 to 46 min a mode, the four modes on 4 cores beside other runs |
| `make p1db` | single-tone bench at tt on the extracted core, 13 powers, in each gain mode, `benches/records.toml` | 29 min on 4 cores, beside other runs |
| `make envelope` | a −30 dBm tone at tt on the extracted core through a 00 to 11 and an 11 to 00 step at the GAIN pins, `benches/records.toml` | 15 min on one core |
| `make datasheet` | gain, S11 and NF curves at the five corners, and the plots of the datasheet from them and from the last sign-off run | 30 s on 8 cores |
| `make flow` | the OpenROAD flow of the calibration logic in `build/flow`, which CI runs as the flow bench | 1.5 min on 2 cores |
| `make crossings` | the benches at the crossings of supply and passives against process, and the trim bench's mismatch run at the crossings of highest and lowest code, recorded in the design notes on the design before the bias reference | 40 min on 8 cores, beside `make iip3` |
| `make code-crossings` | the trim bench's mismatch run on the extracted core at the crossings of highest and lowest code, which keeps every sample's code and the code's sigma | about 3 min for the two crossings |
| `make reference-op` | the operating point of the bias reference on the schematic at the five corners, each at the corner's supply and at 1.62 and 1.98 V, into `build/reference_op.md` | 12 s, the five corners at once |
| `make supply-step` | a 100 mV supply step in 1 µs at tt on the extracted core with the trim code kept, `benches/records.toml` | 1 min, one corner |
| `make layout-png` | the layout picture | seconds |

## Layout of the repository

| Folder | Content |
|---|---|
| xschem | leaf cells lna_core, bias_dac, replica, cascode_switch, reference, comparator and buffer, and the parent sheet knivel_core of the drawn core |
| layout | the Magic Tcl scripts of knivel_core and of its bias array |
| spice | hand-written levels above the cells: the coil model, knivel_analog and the top level knivel |
| model | the Verilog-A model of the calibrated LNA |
| rtl, synth | the trim search logic and the gain decode in SystemVerilog, and their synthesis to kit-cell SPICE |
| flow | the OpenROAD flow script, its configuration, SDC and timing script for the logic |
| benches | ngspice decks ac, sp, noise, step, trim, untrimmed, whole, drift, loop, core_ratio, full_code, iip3, p1db, envelope, reference_op, supply_step and curves, the decks of the model bench, the shared sources, trim search and fixture, the command benches of the model, the logic and the flow, and the crossings and records configurations |
| meas | Tcl measurement of tone gain, S11, stability, calibration clocks, the gain step's settling and envelope, IIP3, the input compression point, the flow's reports and the model fit |
| tests | tcltest cases for the measurement code, the Icarus benches of the logic, and the planted faults |
| signoff | the sign-off configurations, the locked limits and the pending list |
| doc | datasheet, design review, design notes, the plots and the layout picture, and the plot script and layout picture generator |
