# Knivel

Knivel is a 2.4 GHz low-noise amplifier for the receiver of a wearable health-patch radio, on SKY130. It is an nfet cascode with inductive source degeneration and an inductor load, running 4 mA, followed by a 1 mA source follower that drives the mixer input.

The input match depends on the core current, because the real part of Zin is gm·Ls/Cgs. Knivel therefore trims its bias once at start-up. A 1:8 replica of the cascode, biased from the same node as the core, carries its current through a 1 kΩ res_high_po resistor Rrep. A StrongARM comparator compares the drop across Rrep with the 0.5 V reference from the board, and a successive-approximation search sets the 5-bit current DAC that feeds the core mirror. The core then runs at 8·Vref/Rrep at every corner.

The cascode pair, the bias mirror with its DAC unit array, and the replica with its resistors form the drawn core, knivel_core. It is laid out in Magic with M1 and M1r in one row of nine identical six-finger islands, M1r at the centre, and M2 with M2r the same above them. Every bench simulates its extracted netlist.

## Block diagram

```
             board                        knivel
 50 ohm --[10 pF]--[Lg 10.8 nH, Q 30]-- RFIN --+-- knivel_core: M1 ... M2 -- OUT --+-- buffer --> RFOUT --> mixer input
                                               |      |                           |
                                          pad 50 fF   Ls 1.0 nH, Q 10         Lout 2 nH, Q 10, 1.8 pF, 180 ohm to VDD
                                                      ^ VBIAS through Rbias (55 kOhm)
 CLK, RST_N --> knivel_sar --TRIM4..0, HALF--> bias DAC --VBIAS, VCAS--> replica --REP--> comparator INP
                    ^   \--cmp_clk----------------------------------------------------------> comparator CLK
                    +---- cmp <------------------------------------------------------------- comparator OUT
 VREF (0.5 V below VDD, through 1 kOhm) ------------------------------------------------------> comparator INN
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VDDREP | supply | replica supply, tied to VDD on the board; a pin of its own so that a tester can read the replica current |
| RFIN | input | RF input pad, after the off-chip Lg |
| RFOUT | output | buffer output to the mixer input |
| VREF | input | reference, V(VDD) − V(VREF) = 0.500 V, through 1 kΩ on the board |
| CLK | input | 10 MHz clock |
| RST_N | input | active low, asynchronous assertion, synchronised release; calibration starts at release |
| DONE | output | high once the trim code is final |
| TRIM4..TRIM0 | output | trim code read-back |

Calibration takes 32 clocks from the release of RST_N: 2 for the reset synchroniser, 25 for the gate bias to settle through Rbias and the board DC block, and 5 decisions. DONE and the half-unit leg of the DAC rise together, and the comparator clock stops. The gate of M1 then settles to its bias with a time constant of 0.55 µs, so the RF path reaches its settled current about 2 µs after DONE.

## Results

Every figure below comes from `signoff run signoff/knivel.toml` on this commit, which ends SIGNOFF OPEN. knivel_core is simulated from its extracted layout (capacitance only, no stress parameters), while the comparator, the buffer and the synthesised logic are simulated from their schematics. signoff labels such a mixed run "on the schematic". The columns are the five corners: tt at 1.8 V and 27 C, ss at 1.62 V and −20 C or 85 C, ff at 1.98 V and −20 C or 85 C. The mismatch rows run at 1.62 V at every corner.

| Row | Limit | tt | ss −20 C | ss 85 C | ff −20 C | ff 85 C |
|---|---|---|---|---|---|---|
| Gain, ac bench (dB) | ≥ 10 | 16.8 | 17.2 | 15.9 | 16.4 | 15.1 |
| S11 worst in 2.40 to 2.48 GHz (dB) | ≤ −7 | −24.2 | −25.0 | −21.4 | −21.6 | −22.8 |
| NF at 2.44 GHz (dB) | ≤ 4.5 | 2.48 | 2.08 | 3.33 | 1.92 | 3.17 |
| Stability mu, least in 0.1 to 20 GHz | ≥ 1 | 1.40 | 1.34 | 1.29 | 1.60 | 1.48 |
| Trim error over 30 mismatch samples (%) | ±8 | −2.63 to 4.17 | −3.14 to 3.17 | −2.70 to 3.01 | −3.43 to 1.14 | −3.47 to 2.02 |
| Trim error, mean ± 3 sigma (%) | ±8 | −4.35 to 4.04 | −4.41 to 4.90 | −3.62 to 4.52 | −4.63 to 2.79 | −4.66 to 3.69 |
| Calibration clocks, whole circuit | ≤ 40 | 32 | 32 | 32 | 32 | 32 |
| Gain of a 2.44 GHz tone, whole circuit (dB) | ≥ 10 | 16.8 | 16.7 | 15.5 | 16.6 | 15.3 |
| Supply current, whole circuit (mA) | ≤ 12 at tt | 5.92 | 5.36 | 5.16 | 7.06 | 6.81 |
| Core current, whole circuit (mA) | | 3.98 | 3.63 | 3.49 | 4.71 | 4.55 |
| Trim code chosen, whole circuit and search decks | | 12 | 25 | 21 | 8 | 7 |
| Settled core current against 8·Vref/Rrep, whole circuit (%) | ±8 | −0.58 | 0.39 | 0.76 | −0.17 | 0.67 |
| Trim error at tt without mismatch (%) | ±1.5 | −0.59 | | | | |

The logic bench and the reset test report 0 failures and 0 unknown outputs. The stretch row for S11 at typical (≤ −10 dB) is met at −24.2 dB. The model row and the three rows of the logic's OpenROAD flow have no bench yet and are open in `signoff/pending`, as is the stretch row for IIP3.

### Trimmed and untrimmed current

The untrimmed bench holds code 22, the code that the search picks at tt and 1.62 V without mismatch on the extracted core, and reads the core current over the same 30 samples. Both columns come from the same sign-off run, at 1.62 V.

| Corner | Trimmed mean, sigma (%) | Trimmed least to greatest (%) | Untrimmed mean, sigma (%) | Untrimmed least to greatest (%) | Trimmed core current (mA) | Untrimmed core current (mA) | Codes over the mismatch run |
|---|---|---|---|---|---|---|---|
| tt | −0.15, 1.40 | −2.63 to 4.17 | 0.98, 3.27 | −4.43 to 11.54 | 3.83 to 4.16 | 3.82 to 4.39 | 17 to 24 |
| ss −20 C | 0.25, 1.55 | −3.14 to 3.17 | −4.58, 3.66 | −10.17 to 7.21 | 3.44 to 3.78 | 3.23 to 3.81 | 18 to 27 |
| ss 85 C | 0.45, 1.36 | −2.70 to 3.01 | 4.66, 3.21 | −0.80 to 14.97 | 3.34 to 3.63 | 3.43 to 3.91 | 16 to 23 |
| ff −20 C | −0.92, 1.24 | −3.43 to 1.14 | −3.90, 3.24 | −9.19 to 6.62 | 4.47 to 4.85 | 4.27 to 4.93 | 18 to 26 |
| ff 85 C | −0.49, 1.39 | −3.47 to 2.02 | 3.93, 2.84 | −1.41 to 13.07 | 4.29 to 4.71 | 4.48 to 5.02 | 16 to 23 |

The untrimmed stretch row at ±8% is missed in 14 of 150 samples, which is the spread that the trim removes.

### Drawn core

`signoff run signoff/knivel_core.toml` ends SIGNOFF PASS. The core is 110.0 by 41.7 µm (4589 µm²), clean in KLayout's and Magic's DRC decks, and matches its schematic in LVS (85 devices and 15 ports). The core to replica current ratio at code 16 with HALF lies between 7.906 and 8.026 over the five corners on the extracted core, and between 7.908 and 8.028 on the schematic with the drawn stress (row core_ratio, limit 8 ± 1.5%). The extracted gate net RFG carries 36.8 fF.

![knivel_core layout](doc/knivel_core.png)

## Tools

The project needs the tools of a `chip` machine, where they are installed: ngspice 45, xschem, Magic, Netgen, KLayout, Yosys with read_slang, Icarus Verilog 13, Tcl 8.6 with tcltest, and the SKY130 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command of this machine, which judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. The current verdict of `signoff/knivel.toml` is SIGNOFF OPEN, and every item that keeps it open is listed with its reason in `signoff/pending`.

## Use

On a fresh machine two commands do all the set-up and work:

```
make run        # builds the netlists, the layout and the logic, then runs the whole circuit at typical
bash .ci/run    # installs what is missing, then runs make check
```

`make check` builds everything from source, runs the tcltest suite (`tclsh tests/all.tcl`), runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. Two targets run outside CI: `make crossings` runs the benches at the crossings of supply and passives against process (recorded in `doc/design_notes.rst`), and `make layout-png` writes the layout picture.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem | leaf cells lna_core, bias_dac, replica, comparator and buffer, and the parent sheet knivel_core of the drawn core |
| layout | the Magic Tcl scripts of knivel_core and of its bias array |
| spice | hand-written levels above the cells: the coil model, knivel_analog and the top level knivel |
| rtl, synth | the trim search logic in SystemVerilog, and its synthesis to kit-cell SPICE |
| benches | ngspice decks ac, sp, noise, trim, untrimmed, whole, core_ratio and full_code, the shared sources, trim search and fixture, the logic bench command, and the crossings configuration |
| meas | Tcl measurement of tone gain, S11, stability and calibration clocks |
| tests | tcltest cases for the measurement code, the Icarus benches of the logic, and the planted faults |
| signoff | the sign-off configurations, the locked limits and the pending list |
| doc | design review, design notes, the layout picture and its generator |
