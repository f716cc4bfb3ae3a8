Design review
=============

The plan was reviewed twice before the first cut, the first cut with the revised plan once more, the signed-off design with the plan beyond it a fourth time, and the trim's hold after the search a fifth time. Reviewers who had no part in it worked concrete cases through it by hand calculation and reported each fault with its failing case. The tables below keep each finding, in our words, with the fix that we built and the run that covers it. "Sign-off run" means ``signoff run signoff/knivel.toml`` on the commit that carries this file, in which knivel_core is simulated from its extracted layout and the comparator, buffer and logic from their schematics. "Core sign-off run" means ``signoff run signoff/knivel_core.toml`` on the same commit.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 24 24 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - An input Q of 4 caps M1 near 30 µm² of gate and M1r near 4 µm². At L = 0.15 µm the core to replica ratio then has a sigma of 2 to 2.5%, about 7% at 3 sigma, and the worst of 30 samples reaches about 9%.
     - high
     - M1, M2 and their replicas at L = 0.3 µm (first L = 0.25 µm, see C2). M1 is 144 µm wide (43 µm²), M1r 18 µm (5.4 µm²), gm/Id about 7 at tt.
     - Rows trim_error and trim_error_3sigma, 30 fixed-seed samples at each of the five corners at 1.62 V, sign-off run.
     - Met for trim_error, −2.63% to +3.11% over 150 samples. Mean ± 3 sigma lies within −4.10% and +5.14%, and its row, now ±5%, is open at ss, −20 C (E2).
   * - R2
     - A half-unit leg that is on during the search and off after it moves the error to −0.5 to −1.5 LSB, and nothing drives it.
     - high
     - HALF is off during the search and rises with DONE. bias_dac has a HALF input, knivel_sar a half output.
     - Logic bench (half rises on the same edge as done, never before), row logic_bench. The whole bench reads current and gain 1 µs after DONE.
     - Met, 0 failures.
   * - R3
     - With a pfet reference diode and VCAS at VDD the code sticks at 31 at ss, −20 C, 1.62 V, with the core 11 to 35% short.
     - high
     - nfet reference diode, 18 base units (17 since D2), unit current 1/7 of the reference, VCAS from a stacked diode pair below VDD.
     - Code printed by the trim, whole and search decks at every corner. Crossing runs outside CI.
     - Codes 14 to 16 at the five corners and 9 to 21 over the mismatch run at 1.62 V, none at 0 or 31. The crossings gave 7 to 24 on the design before the bias reference, recorded in the design notes.
   * - R4
     - A comparator that evaluates on the rising edge judges the previous code, and a target between codes 20 and 21 ends at 24.
     - high
     - The comparator evaluates on the falling edge, and its latch holds the decision until the next rising edge.
     - Logic bench with a comparator model that answers half a cycle late. Whole bench code against the search decks' code at every corner.
     - Met. The whole bench chose 14, 16, 14, 14 and 14 at tt, ss −20 C, ss 85 C, ff −20 C and ff 85 C, the search decks' codes at every corner, and the search decks' code at all eight crossings before the bias reference.
   * - R5
     - A search that steps with alterparam and reset re-reads the kit six times a sample, and a changed draw would split the decisions and the final current between circuits.
     - high
     - B4 to B0 and HALF come from DC sources stepped with alter, with no reset.
     - The search prints Rrep at every step. Row trim_same_draw holds the change to 0.01% in every sample.
     - Met, 0% change in all 150 samples.
   * - R6
     - The Q-10 model of Ls keeps about 1 Ω at DC, and 4 mA lowers M1's Vgs against M1r's by about 3%.
     - medium
     - res_high_po segments of 5.73/0.51 µm in parallel in the replica source, now nine (11.3 Ω at tt) against Ls of 1.0 nH, to centre the ratio over the resistor corners (see C2).
     - Row trim_error_nominal, trim bench at tt without mismatch, limit ±1.5%.
     - Met, −0.17%.
   * - R7
     - Kickback lands on REP behind 1 kΩ and 50 fF while VREF sits on a large MIM, and the 28 mV error always lowers the current.
     - high
     - Equal 2 pF MIMs (32 by 32 µm) from REP and VREF to VDD.
     - Row trim_error_nominal. Whole bench code against the search decks' code.
     - Met, −0.17% at tt. The codes agree at all five corners and, before the bias reference, at all eight crossings.
   * - R8
     - A 100 fF pad was left out of the match, and S11 reaches −7.4 dB at ss, 85 C.
     - medium
     - Every bench carries a 50 fF bare-pad estimate at RFIN. The match was sized with it and retuned on the extracted core (Ls 1.0 nH, Lg 10.8 nH), and again in the package (Lg 10.7 nH, D5).
     - Rows s11 and nf at every corner, sign-off run.
     - Met in the package, S11 −19.6 dB or better and NF 3.11 dB or less in mode 00.
   * - R9
     - At ff, 1.98 V the full code draws about 14 mA, and an untrimmed buffer tail swings from 0.5 to 1.6 mA.
     - medium
     - Coils and metal are sized for 15 mA, and the buffer tail copies the mirror diode from VBIAS.
     - Row idd at tt. A full-code run at ff, 1.98 V among the crossings.
     - idd met, 6.00 mA. At the full code at ff, −20 C, 1.98 V the analog part draws 13.3 mA (``make crossings``).
   * - R10
     - With VCAS at VDD, M2r stays in saturation at ff, 85 C, 1.62 V by only 40 mV.
     - medium
     - VCAS comes from a stacked nfet diode pair fed with 8 units, and its feed saturates near VDD at 1.62 V, which leaves M2r more room.
     - Row trim_error at ff, 85 C with the supply at 1.62 V, which is this crossing, and the whole bench there among the crossings.
     - Met, −2.62% to +2.57% over 30 samples, and −0.13% settled in the whole bench at the crossing (``make crossings``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 24 24 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - With a 100 pF board DC block and Rbias at 50 kΩ the gate charges with a time constant of 5 µs, and the search ends about 1 µs after reset release. Rbias then takes about 15 µA from the mirror diode, the replica reads about 8% low, and the search picks too high a code. The trim bench starts from an operating point and cannot see it.
     - high
     - The board DC block is 10 pF (0.5 µs), and the logic waits 25 clocks before the first decision, 32 in all.
     - The whole bench releases RST_N 0.12 µs after VDD settles. Row whole_current_error holds the settled core current within ±8% of 8·Vref/Rrep at every corner.
     - Met, −1.30% to +0.57%.
   * - S2
     - Gain, S11 and NF can pass on schematics, while the specification asks for extracted transistors. 25 fF of layout at the gate would take S11 from −8 dB to about −5 dB.
     - high
     - When the core is drawn, the ac, sp and noise decks simulate its extracted netlist from the same build, and fail where it is missing.
     - Rows gain, s11 and nf after extraction, sign-off run. Without the layout the extraction fails and every row fails with it.
     - Met on the extracted core. The extraction moved S11 by about 3 dB (see the design notes), and Lg was retuned.
   * - S3
     - M1 and M1r are interleaved in one common-centroid array but belong to two blocks, so neither block's layout can match its own schematic.
     - medium
     - The drawn core is one layout cell with one parent schematic that holds lna_core, bias_dac and replica, and one analog configuration.
     - DRC, LVS and extraction of that cell, core sign-off run.
     - Met, SIGNOFF PASS, 160 devices and 28 ports matched.
   * - S4
     - The model row has only a maximum of 1 dB on gain_error_db, so a model that reads 6 dB low passes.
     - high
     - gain_error_db is the absolute difference between model and transistor gain, tested with the model both too high and too low.
     - Row model_gain at the five corners, sign-off run, and the tcltest cases of the model fit with the model too high and too low.
     - Met, 0.054 to 0.129 dB in mode 00 in the package, and at most 0.745 dB in the other modes. The fit meets no point exactly, so the figure is a residual.

Third review
------------

The first cut was read as built and its held corners and crossings were run. The revised plan was then read by one more reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 24 24 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - At ss, 85 C, 1.98 V the whole bench chose code 6 and the search decks code 7, and their settled errors differed by 1.2%.
     - medium
     - The cause is the gate of M1, which lags VBIAS by up to 32 mV during the search through Rbias and the board DC block (0.55 µs), so Rbias feeds up to 0.6 µA into the mirror diode and shifts the replica current by up to about 0.4%. We record the decision shift with its size, and the whole bench reads its settled window from 2 to 3 µs after DONE.
     - Whole bench code against the search decks' code at the five corners (sign-off run) and at the eight crossings (``make crossings``), both extracted.
     - Codes agree at all five corners, 14, 16, 14, 14 and 14. Before the bias reference, at ff, 85 C, 1.98 V the whole bench chose 7 against the search decks' 8, settled at −2.94%, because a decision there lay within 0.1% of its boundary (design notes, Whole-circuit code at ff, 85 C). During the work the schematic at tt gave 9 against 10, both valid trims (design notes, gate of M1 off its bias).
   * - C2
     - At ss, −20 C, 1.62 V mean + 3 sigma of the trim error was +7.99%, with no margin to ±8%.
     - medium
     - Three recorded attempts. The third was kept: the cascode rows, replicas, mirror diode and VCAS stack at L = 0.3 µm, the match retuned, and the replica source resistor recentred. A project row holds mean ± 3 sigma to the specification's ±8%.
     - Row trim_error_3sigma at the five corners and 1.62 V, sign-off run.
     - Within −4.10% and +5.14%. The row is now ±5% (E2), and its upper end misses at ss, −20 C, open in ``signoff/pending``. The low end passes our own ±6% target at ff, −20 C since the gain step gave the channel's cascode its own stack (design notes, Gain step).
   * - C3
     - The comparator and buffer sheets were typed out by a script, with their reasons in the script.
     - low
     - Both sheets are sources drawn in xschem with the reason beside each device, and the script is gone. Every sheet is drawn with wires.
     - The sheets themselves, exported to SVG and read, and their netlists compared device by device with the earlier ones.
     - Done.
   * - V1
     - The whole bench read the replica current from a resistor inside the core, which the extraction renames, so every whole run would fail.
     - high
     - The top level has a VDDREP port, tied to VDD on the board. The whole bench reads the replica current in a 0 V source there.
     - Whole bench on the extracted core at every corner, sign-off run.
     - Met, every whole row has a value at every corner.
   * - V2
     - The kit's stress model moves a finger's current with its island, and an unstressed schematic against a stress-free extraction cannot show it.
     - high
     - M1 and M2 are eight six-finger islands beside six-finger M1r and M2r, drawn with the same pitch and ends. The schematic repeats the instances with the drawn sa, sb and sd of 0.29 µm, measured on the GDS.
     - Row core_ratio at the five corners, on the extraction (core sign-off run) and on the schematic with stress (``signoff sim signoff/knivel_core.toml core_ratio --schematic``).
     - Met, 7.915 to 8.035 extracted. On the schematic 7.908 to 8.030 before the gain step, not run since.
   * - V3
     - The model is fitted to whatever the transistors give, so a planted circuit fault moves both and gain_error_db cannot catch it.
     - medium
     - A row on the model's own gain, which the fault must fail.
     - Row model_gain_db at the five corners, and the planted fault tank_capacitor_oversized, sign-off run.
     - Met, 15.75 to 17.85 dB. The fault drops the model's gain below 10 dB while gain_error_db stays small.
   * - V4
     - signoff runs only benches that a row names, so the untrimmed bench would never run, and a code held from 1.8 V would mostly show the supply step.
     - medium
     - A stretch row untrimmed_error at ±8% with 30 samples at the five corners and 1.62 V. The held code, 15 since the bias reference (20 before it), is the one that the search picks at tt and 1.62 V without mismatch on the extracted core.
     - Row untrimmed_error, sign-off run.
     - Printed, −6.38% to +6.93%, none of 150 samples outside ±8%, beside −2.63% to +3.11% trimmed. The deck now sets its bits from the held code (design notes, Untrimmed bench held another code than it printed).
   * - V5
     - A linear model has no third-order products, so its IIP3 is unbounded.
     - medium
     - A third-order term in the model's transconductance, fitted from a DC sweep of the core's gate.
     - The model bench's IIP3 at tt against the recorded iip3 run (``make iip3``).
     - Done. In the package the model gives −3.71 dBm at tt in mode 00. The transistors gave −6.36 dBm on the design before the bias reference, where the model gave −1.98 dBm, so the model was 4.4 dB optimistic, as the datasheet states.

Fourth review
-------------

The signed-off design was run on cases that its own sign-off did not make: a packaged supply and ground, a single-tone compression sweep, a mismatch run with another seed and one at a crossing. The plan for the gain step, the second channel and the standby was then read by one more reviewer, who worked it by hand calculation. D1 to D5 bear on the design before the gain step and are built. B2, B4 and B5 bear on the gain step, which is built. B1 and B3 bear on the second channel and the standby, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 24 24 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - The tank returned its MIM to VSS while Lout and the damping resistor went to VDD, so the tank's current closed through the supply decoupling. Fed through one 1 nH, 0.1 Ω bond wire, the extracted design gave 12.0 dB of gain at tt and 9.5 dB at ff, 85 C, 1.98 V, under the specification's 10 dB.
     - high
     - Every deck feeds the IP through the package subcircuit of the fixture, with a bond wire on VDD and on VDDREP. The tuning MIM goes from OUT to VDD, the buffer's drain returns there too, and 40 pF of decoupling sits between VDD and VSS, half of it damped (design notes, Package).
     - Rows gain, s11, nf, stability, function and function_typical at every corner in the package fixture, sign-off run.
     - Met in the package. Gain 15.75 to 17.71 dB, S11 −19.6 dB or better, NF 3.11 dB or less, mu 1.25 or more, whole-circuit tone 15.77 dB or more, in mode 00.
   * - D2
     - At ss, −20 C, 1.62 V with low R and C the search picked code 29, and 11 of 60 mismatch samples ended at code 31, one of them out of range with its replica 4.6% short.
     - medium
     - The DAC leg switches were too narrow and dropped up to 0.6 V at that crossing, which took the upper legs out of saturation. The switches are 4 µm wide and the base is 17 units, which centres the codes (design notes, Trim range at the crossings).
     - Codes printed by the trim and whole benches at every corner (sign-off run) and crossing (``make crossings``), and the trim bench's mismatch run at the crossings of highest and lowest code.
     - Met. Codes 14 to 16 at the five corners, and 7 to 24 at the crossings without mismatch before the bias reference. Over 30 samples at the crossings of highest and lowest code (``make code-crossings``, extracted), codes 11 to 21 and 8 to 18, errors −2.88% to +3.13%.
   * - D3
     - Recorded, not a fault. The input 1 dB compression point in high gain is about −16 dBm at tt, set by the buffer, whose 1 mA tail must swing the mixer's 200 fF.
     - —
     - The compression point is a record, made by ``make p1db``, for the gain step to raise.
     - ``make p1db`` at tt on the extracted core in the package fixture.
     - Recorded at tt in the package: −16.62 dBm in mode 00 since the buffer's wider follower (−15.96 dBm before it, −15.72 dBm with the ideal supply), and −12.29, −10.52 and −10.29 dBm in modes 01, 10 and 11, where M1 compresses (datasheet, Linearity).
   * - D4
     - The setup slack reads 0.00 ns, the borrowing path into the comparator clock gate's latch, while the flip-flop paths keep about 8.8 ns. The figure says nothing of the margin.
     - low
     - The flow's report gives the latch's time borrowed, the window left to it and the worst setup slack of the other paths. The flow bench prints them beside the row's figure, and the datasheet gives them.
     - Flow bench, sign-off run, and the tcltest cases of the flow's report.
     - Done. The latch borrows 1.37 ns and keeps 48.98 ns of its window, and the flip-flop paths keep 8.89 ns, at the slow corner (datasheet, Calibration logic).
   * - D5
     - With VDD through a bond wire and VSS through 0.2 nH, |S11| reached +0.2 dB near 1.2 GHz and mu fell to −1.2, next to the resonance of the supply wire with the decoupling.
     - high
     - VSS reaches the board through 0.1 nH in every fixture, with the pad and the mixer on the die. The supply resonance is damped by the decoupling's 8 Ω half, and the match is set with the downbond in the degeneration.
     - Row stability at every corner, and rows stability_ground and input_passive_ground with the downbonds doubled to 0.2 nH, sp bench, sign-off run.
     - Met in every gain mode. mu 1.25 or more with the downbonds at 0.1 and at 0.2 nH, and |S11| at most 0.99983 from 0.1 to 20 GHz with 0.2 nH.
   * - B1
     - Two channels on one bonded VDD leave the victim's output only about 3.6 dB below the aggressor's with the tank returned to VSS.
     - high
     - Each channel its own VDD pin, bond wire, local tank and decoupling.
     - The crosstalk row of the second channel.
     - Not built yet. The local tank and the decoupling of channel A are in place.
   * - B2
     - A gain step that switches bypass MIMs onto the shared VCAS drops it by about 0.58 V for about 140 ns, which takes the other channel's M1 out of saturation and can spoil a search.
     - high
     - The channel's cascode has its own feed and diode stack, VCAS1, with 8 pF of MIM, apart from the replica's VCAS. Each switched island's gate reaches VCAS1 through a 48/0.15 µm pfet, 57 to 92 Ω over the five corners in a scratch run of the device alone, and is pulled to VSS by a 1 µm shunt nfet when off. The decode holds the enables at 00 until DONE.
     - Rows core_current_01, core_current_10 and core_current_11 and step_time at every corner (sign-off run). The logic bench steps the pins through every mode during reset, settle and search and checks that the enables and the search do not move. The victim row waits for the second channel.
     - Met for one channel. The core current moves by 0.006% or less between modes, a step dips VCAS1 by about 45 mV (a scratch step run on the schematic at ss, −20 C), and the step bench settles the current in Lout within 2% in 14.9 ns or less, and the logic bench has 0 failures. Splitting the stacks adds their mismatch to the trim (design notes, Channel cascode bias and the trim's spread).
   * - B3
     - 19 flops and their clock buffer toggling at 10 MHz draw about 5.8 µA, against a standby limit of 1 µA.
     - high
     - The kit's clock gate at the CLK pin, open only during reset synchronisation, the search and while a channel is enabled.
     - The standby row of the whole circuit.
     - Not built yet.
   * - B4
     - A gain step synchronised through three clocks uses the whole 300 ns, before the switched gates settle.
     - high
     - The gain pins are decoded combinationally, held at 00 during a search, with gate switches whose time constant is under 0.1 ns at ss, −20 C, 1.62 V.
     - Row step_time at every corner, from the enable edge to the current in Lout within 2% of its final value for 00 to 11, 11 to 00 and 00 to 01, and row gain_decode_delay, the flow's bound of 10 ns from the pins to the enables (sign-off run).
     - Met. Step time 4.45 to 14.85 ns, decode delay 1.89 ns at the slow corner in the flow and 0.18 to 0.50 ns at transistor level, so under 17 ns from the pins against 100 ns.
   * - B5
     - Tone-based step and wake rows would take hours a corner on the doubled netlist.
     - medium
     - The step is read on the DC current in Lout from a tone-free transient, every small-signal deck runs all four modes after one search, and the tone-based figures (compression point and IIP3 in every mode, the tone's envelope through a step) are records at tt. The search decks decide 5 ns into each step from its own operating point.
     - ``bash .ci/run`` on a clean clone, on 8 cores, and ``make p1db``, ``make iip3`` and ``make envelope``.
     - Met for the gain step. CI took 23 min 41 s on 8 cores from a clean clone of commit fad01b9 with an empty HOME, against 21 min 37 s with the gain step before the bias reference and 17 min 27 s before the gain step. The wake rows wait for the standby.

Fifth review
------------

The signed-off design in the package fixture was run on cases that its sign-off does not make: the supply and the temperature moved after the search with the code kept, and mismatch runs with another seed at the crossings of lowest and highest code. The fix, a reference from VDD − VREF across Rref, was then read by one more reviewer with the specification, who worked it by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 24 24 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D7
     - With the code kept after the search and the supply moved to the other end of 1.62 to 1.98 V, the core current moved by −17.7% and +17.5% at tt, +45.9% at ss, −20 C and −28.7% at ff, 85 C, where the gain fell from 15.55 to 14.47 dB. The DAC's unit current was (VDD − Vgs)/Rref.
     - high
     - A reference cell (design notes, Reference that holds after the trim). A two-stage OTA holds the bottom of Rref at VREF through MREG, and MCOPY on the same gate feeds the DAC's pfet diode, so the unit current is 0.5 V/Rref. The cascode stacks' lower diodes are low-threshold nfets, so that VCAS no longer follows VDD at 1.62 V.
     - Rows supply_drift_low, supply_drift_high, temperature_drift_cold and temperature_drift_hot, drift bench at every corner, sign-off run. Fault regulator_gate_to_force, which straps the gates of MREG and MCOPY to FORCE, fails supply_drift_high.
     - Met. Supply drift −2.29% (ff, −20 C, to 1.62 V) to +2.57% (ss, −20 C, to 1.98 V), temperature drift −2.04% (ss, 85 C, to −20 C) to +2.72% (ss, −20 C, to 85 C). The fault is caught.
   * - E1
     - A one-stage OTA cannot pull its output below the pair's common source, about 0.76 V at tt, 1.98 V and 0.85 V at ff, 85 C, 1.98 V, while MREG needs 0.52 to 0.62 V at its gate. X collapses and MCOPY sinks several times its current.
     - high
     - Two stages. An nfet pair of 1/4 µm in strong inversion with a pfet_01v8_lvt mirror, then a common-source pfet_01v8_lvt of 32 fingers with an nfet sink of 32 bias units, a 1.57 pF Miller MIM behind 9 kΩ outside the drawn core, and the tail and sink biased from a long pfet with its gate at VSS, apart from the loop.
     - ``make reference-op``, an operating point of the reference on the schematic at the five corners and at 1.62 and 1.98 V, printing FORCE − VREF, the currents of MREG and MCOPY and every device's Vds − Vdsat. Row reference_phase_margin, loop bench at every corner, sign-off run. Fault miller_capacitor_left_out fails that row.
     - Met. ``make reference-op`` reads FORCE − VREF and the least Vds − Vdsat at every corner and supply end as the datasheet gives them (Bias reference), with every device saturated. Phase margin 69.0° to 75.6° at the five corners, the smaller of the corner's supply and the other end (sign-off run). The fault is caught. The first CI run with the two-stage OTA showed it too slow at power-up, which the whole bench caught (design notes, Reference too slow at power-up).
   * - E2
     - The code absorbs the whole DAC chain's mismatch, about 3.7% of the current at any step. At a 1% step that is 3.7 codes, and a corner at code 5 would pin about 9% of its samples at code 0.
     - medium
     - A step of about 1.4% (one 1 µm finger a unit, 7 fingers in the pfet diode, 53 base units), with every sample's code judged and the code's sigma printed. A sixth bit stays the lever.
     - Rows trim_code (every sample's code within 2 to 29) and trim_code_sigma, and trim_error_3sigma tightened to ±5%, 30 samples at each corner at 1.62 V, sign-off run. ``make code-crossings`` at the crossings of highest and lowest code.
     - Window met, accuracy open. Codes 9 to 21 over the 150 samples, code sigma 2.21 to 2.42 codes (3.1 to 3.4% of the current) at the five corners. Mean ± 3 sigma reaches +5.14% at ss, −20 C against ±5%, open in ``signoff/pending`` after three attempts (design notes, Trim spread against 5%).
