# Knivel

Knivel is a 2.4 GHz low-noise amplifier for the receiver of a wearable health-patch radio, on SKY130. It is an nfet cascode with inductive source degeneration and an inductor load, running 4 mA, followed by a 1 mA source follower that drives the mixer input.

The input match depends on the core current, because the real part of Zin is gm·Ls/Cgs. Knivel therefore trims its bias once at start-up. A 1:8 replica of the cascode, biased from the same node as the core, carries its current through a 1 kΩ res_high_po resistor Rrep. A StrongARM comparator compares the drop across Rrep with the 0.5 V reference from the board, and a successive-approximation search sets the 5-bit current DAC that feeds the core mirror. The core then runs at 8·Vref/Rrep at every corner.

## Block diagram

```
             board                        knivel
 50 ohm --[10 pF]--[Lg 12.9 nH, Q 30]-- RFIN --+-- lna_core: M1 ... M2 -- OUT --+-- buffer --> RFOUT --> mixer input
                                               |      |                        |
                                          pad 50 fF   Ls 0.8 nH, Q 10      Lout 2 nH, Q 10, 1.8 pF, 180 ohm to VDD
                                                      ^ VBIAS through Rbias (50 kOhm)
 CLK, RST_N --> knivel_sar --TRIM4..0, HALF--> bias_dac --VBIAS, VCAS--> replica --REP--> comparator INP
                    ^   \--cmp_clk-------------------------------------------------------> comparator CLK
                    +---- cmp <---------------------------------------------------------- comparator OUT
 VREF (0.5 V below VDD, through 1 kOhm) ---------------------------------------------------> comparator INN
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFIN | input | RF input pad, after the off-chip Lg |
| RFOUT | output | buffer output to the mixer input |
| VREF | input | reference, V(VDD) − V(VREF) = 0.500 V, through 1 kΩ on the board |
| CLK | input | 10 MHz clock |
| RST_N | input | active low, asynchronous assertion, synchronised release; calibration starts at release |
| DONE | output | high once the trim code is final |
| TRIM4..TRIM0 | output | trim code read-back |

Calibration takes 32 clocks from the release of RST_N: 2 for the reset synchroniser, 25 for the gate bias to settle through Rbias and the board DC block, and 5 decisions. DONE and the half-unit leg of the DAC rise together, and the comparator clock stops.

## Results

Every figure below comes from the schematic of every block, in `signoff run signoff/knivel.toml`, which ends SIGNOFF OPEN. No block is drawn yet, so no figure comes from an extracted layout, although the specification asks for one on gain, S11 and NF. The columns are the five corners: tt at 1.8 V and 27 C, ss at 1.62 V and −20 C or 85 C, ff at 1.98 V and −20 C or 85 C.

| Row | Limit | tt | ss −20 C | ss 85 C | ff −20 C | ff 85 C |
|---|---|---|---|---|---|---|
| Gain, ac bench (dB) | ≥ 10 | 18.9 | 19.4 | 18.2 | 18.5 | 17.3 |
| S11 worst in 2.40 to 2.48 GHz (dB) | ≤ −7 | −23.6 | −21.9 | −22.2 | −20.2 | −22.3 |
| NF at 2.44 GHz (dB) | ≤ 4.5 | 2.05 | 1.71 | 2.67 | 1.63 | 2.65 |
| Stability mu, least in 0.1 to 20 GHz | ≥ 1 | 1.39 | 1.33 | 1.29 | 1.60 | 1.48 |
| Trim error over 30 mismatch samples at 1.62 V (%) | ±8 | −2.47 to 4.53 | −2.10 to 6.90 | −1.31 to 4.83 | −3.35 to 5.37 | −2.93 to 4.53 |
| Calibration clocks, whole circuit | ≤ 40 | 32 | 32 | 32 | 32 | 32 |
| Gain of a 2.44 GHz tone, whole circuit (dB) | ≥ 10 | 19.0 | 19.0 | 17.8 | 18.8 | 17.6 |
| Supply current, whole circuit (mA) | ≤ 12 at tt | 5.90 | 5.22 | 5.06 | 7.05 | 6.81 |
| Trim code chosen, whole circuit | | 12 | 25 | 21 | 8 | 7 |
| Settled core current against 8·Vref/Rrep, whole circuit (%) | ±8 | −0.24 | −1.70 | −0.85 | 0.59 | 1.30 |
| Trim error at tt without mismatch (%) | ±1.5 | −0.31 | | | | |

The logic bench and the reset test report 0 failures and 0 unknown outputs. The model row and the three rows of the logic's OpenROAD flow have no bench yet and are open in `signoff/pending`, as is the stretch row for IIP3. The stretch row for S11 at typical (≤ −10 dB) is met at −23.6 dB.

## Tools

The project needs the tools of a `chip` machine, where they are installed: ngspice 45, xschem, Yosys with read_slang, Icarus Verilog 13, Tcl 8.6 with tcltest, and the SKY130 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command of this machine, which judges every row of the specification. Only a last line of SIGNOFF PASS is signed off. The current verdict is SIGNOFF OPEN, and every item that keeps it open is listed with its reason in `signoff/pending`.

## Use

On a fresh machine two commands do all the set-up and work:

```
make run        # builds the netlists and the logic, then runs the whole circuit at typical
bash .ci/run    # installs what is missing, then runs make check
```

`make check` builds everything from source, checks that the generated schematics are current, runs the tcltest suite (`tclsh tests/all.tcl`), runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem | leaf cells: lna_core, bias_dac, replica, comparator, buffer; `generate/` types out the comparator and buffer sheets |
| spice | hand-written levels above the cells: the coil model, knivel_analog and the top level knivel |
| rtl, synth | the trim search logic in SystemVerilog, and its synthesis to kit cells in SPICE |
| benches | ngspice decks ac, sp, noise, trim and whole, the shared trim search and fixture, and the logic bench command |
| meas | Tcl measurement of tone gain, S11, stability and calibration clocks |
| tests | tcltest cases for the measurement code, and the Icarus benches of the logic |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review and design notes |
