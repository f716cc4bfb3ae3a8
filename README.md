# Knivel

Knivel is a 2.4 GHz low-noise amplifier for the receiver of a wearable health-patch radio, on SKY130. It is an nfet cascode with inductive source degeneration and an inductor load, running 4 mA, followed by a 1 mA source follower that drives the mixer input.

The input match depends on the core current, because the real part of Zin is gm·Ls/Cgs. Knivel therefore trims its bias once at start-up. A 1:8 replica of the cascode, biased from the same node as the core, carries its current through a 1 kΩ res_high_po resistor Rrep. A StrongARM comparator compares the drop across Rrep with the 0.5 V reference from the board, and a successive-approximation search sets the 5-bit current DAC that feeds the core mirror. The core then runs at 8·Vref/Rrep at every corner.

The cascode pair, the bias mirror with its DAC unit array, and the replica with its resistors form the drawn core, knivel_core. It is laid out in Magic with M1 and M1r in one row of nine identical six-finger islands, M1r at the centre, and M2 with M2r the same above them. Every bench simulates its extracted netlist.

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
 CLK, RST_N --> knivel_sar --TRIM4..0, HALF--> bias DAC --VBIAS, VCAS--> replica --REP--> comparator INP
                    ^   \--cmp_clk----------------------------------------------------------> comparator CLK
                    +---- cmp <------------------------------------------------------------- comparator OUT
 VREF (0.5 V below VDD, through 1 kOhm) ------------------------------------------------------> comparator INN
```

## Results

The datasheet, `doc/datasheet.rst`, gives the pins, the start-up sequence and every figure at each corner, with the trimmed and untrimmed current, the model's agreement and parameters, IIP3, the input compression point, the flow's timing and the main plots. Its figures come from the `signoff run` of CI on commit fbd16ff, and later commits changed only documents and plots. knivel_core is simulated from its extracted layout (capacitance only), while the comparator, the buffer and the synthesised logic are simulated from their schematics. signoff labels such a mixed run "on the schematic".

| Configuration | Verdict | Worst figures |
|---|---|---|
| `signoff/knivel.toml` | SIGNOFF PASS | in the package: gain 15.55 dB, S11 −21.55 dB, NF 3.17 dB, mu 1.29 (also with the downbonds at 0.2 nH, where the largest \|S11\| is 0.99983), trim error −3.60% to +2.69% over 150 mismatch samples, 32 calibration clocks, 5.94 mA at tt, model gain error 0.116 dB, 0 route violations, setup slack 0.00 ns (the comparator clock latch borrows 1.35 ns and keeps 49.01 ns, the other paths keep 8.84 ns), hold slack 0.21 ns |
| `signoff/knivel_core.toml` | SIGNOFF PASS | DRC clean, LVS matched (85 devices, 15 ports), core to replica ratio 7.906 to 8.028 |

The stretch rows print S11 at tt at −23.8 dB (target −10 dB) and the untrimmed current at −13.9% to +9.4% (target ±8%, missed in 14 of 150 samples, which is the spread that the trim removes). The IIP3 stretch row has no bench in CI. In the package `make iip3` records −5.58 dBm at tt on the extracted core (target −10 dBm), and `make p1db` records an input 1 dB compression point of −15.96 dBm there.

![knivel_core layout](doc/knivel_core.png)

## Tools

The project needs the tools of a `chip` machine, where they are installed: ngspice 45, xschem, Magic, Netgen, KLayout, Yosys with read_slang, Icarus Verilog 13, OpenVAF, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl 8.6 with tcltest, and the SKY130 kit under `$PDK_ROOT`. `make datasheet` also needs gnuplot, from Debian's package gnuplot-nox, which CI does not install because CI does not draw the plots. The project also needs `signoff`, the sign-off command of this machine, which judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. `signoff/pending` lists every item that would keep a configuration open, and it is empty.

## Use

On a fresh machine two commands do all the set-up and work:

```
make run        # builds the netlists, the layout and the logic, then runs the whole circuit at typical
bash .ci/run    # installs what is missing, then runs make check
```

`make check` builds everything from source, runs the tcltest suite (`tclsh tests/all.tcl`), runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. These targets run outside CI:

| Target | Runs | Time |
|---|---|---|
| `make iip3` | two-tone bench at tt on the extracted core, three powers, `benches/records.toml` | 16 min on one core |
| `make p1db` | single-tone bench at tt on the extracted core, 13 powers from −40 to −8 dBm, `benches/records.toml` | 10 min on one core |
| `make datasheet` | gain, S11 and NF curves at the five corners, and the plots of `doc/datasheet.rst` from them and from the last sign-off run | 30 s on 8 cores |
| `make flow` | the OpenROAD flow of the calibration logic in `build/flow`, which CI runs as the flow bench | 1.5 min on 2 cores |
| `make crossings` | the benches at the crossings of supply and passives against process, and the trim bench's mismatch run at the crossings of highest and lowest code, recorded in `doc/design_notes.rst` | 26 min on 8 cores |
| `make layout-png` | the layout picture | seconds |

## Layout of the repository

| Folder | Content |
|---|---|
| xschem | leaf cells lna_core, bias_dac, replica, comparator and buffer, and the parent sheet knivel_core of the drawn core |
| layout | the Magic Tcl scripts of knivel_core and of its bias array |
| spice | hand-written levels above the cells: the coil model, knivel_analog and the top level knivel |
| model | the Verilog-A model of the calibrated LNA |
| rtl, synth | the trim search logic in SystemVerilog, and its synthesis to kit-cell SPICE |
| flow | the OpenROAD flow script, its configuration, SDC and timing script for the logic |
| benches | ngspice decks ac, sp, noise, trim, untrimmed, whole, core_ratio, full_code, iip3, p1db and curves, the decks of the model bench, the shared sources, trim search and fixture, the command benches of the model, the logic and the flow, and the crossings and records configurations |
| meas | Tcl measurement of tone gain, S11, stability, calibration clocks, IIP3, the input compression point, the flow's reports and the model fit |
| tests | tcltest cases for the measurement code, the Icarus benches of the logic, and the planted faults |
| signoff | the sign-off configurations, the locked limits and the pending list |
| doc | datasheet, design review, design notes, the plots and the layout picture, and the plot script and layout picture generator |
