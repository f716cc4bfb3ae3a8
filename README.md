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

RESULTS_TABLE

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
