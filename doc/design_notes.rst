Design notes
============

These notes keep each design failure that we met, with its cause and fix. Figures come from the schematic, simulated in ngspice 45 with the kit's models through ``signoff sim``, unless a note says that they come from the extracted core. Runs on edited copies of a netlist were made in scratch folders under ``build/`` and are not part of the repository; each note says so where it quotes one.

Core and bias
-------------

M1 in triode at the first size
   M1 and M2 at 96/0.3 µm needed 0.98 V of Vgs at 4 mA (gm/Id 5.5), so M1's drain sat at 0.34 V, below its saturation voltage, and the cascode stack did not fit under 1.62 V. We widened both to 144/0.25 µm (48 fingers of 3 µm, 36 µm² of gate). Vgs fell to about 0.9 V and gm/Id rose to 7.8, and Cgs of about 200 fF with the pad still holds the input Q near 3.

Trim range short at ss, −20 C, 1.62 V
   With the unit current at 1/9 of the reference, the replica drop reached only 0.456 V at code 31 at ss, −20 C and 1.62 V. We raised the unit to 1/7 of the reference (14 fingers in the pfet diode against 2 a unit). In a DC code sweep outside the project's benches the first code above 0.5 V then ran from 7 (ff, 85 C, 1.98 V) to 28 (ss, −20 C, 1.62 V). The search benches now choose 7 to 25 at the five corners, and 19 to 28 over the mismatch run at 1.62 V.

Reference resistor against Rrep
   A reference resistor of another width than Rrep would spread differently in process, because the head resistance and the width bias of res_high_po do not scale together. We built Rref from 24 copies of the 1.41 µm Rrep segment, so that the two track exactly in the model's corners.

Replica source resistor
   8 times the DC resistance of Ls is about 10 Ω, below what one res_high_po can give, since each has about 59 Ω of head resistance at 5.73 µm. We placed ten 5.73/0.5 µm segments in parallel.

Stress of the drawn islands
   Once M1 and M2 became eight six-finger islands with the drawn sa, sb and sd of 0.29 µm, each finger carried about 5% less current than a stress-free one, and the search at tt moved from code 12 to 16. The trim error moved little (−0.31% to +0.74% at tt), because M1r is an identical island. The mismatch run at ss, −20 C, 1.62 V then reached code 31 in 2 of 30 samples, so the top of the range was gone. The change to L = 0.3 below and the drawn stress of the mirror diode brought the codes down again.

Trim yield without margin at 3 sigma
   With the drawn stress and L = 0.25, the trim error at ss, −20 C, 1.62 V had mean +0.99% and sigma 1.77% over the 30 samples, so mean + 3 sigma was +6.31% against our target of ±6%. ss at 85 C reached +6.15%. The trim bench now also prints the two error terms, the core to replica ratio (ratio_error_pct) and the replica current against Vref/Rrep at the final code (replica_error_pct). At ss, −20 C the ratio term had mean +0.96% and sigma 1.55%, and the replica term mean +0.03% and sigma 0.83%, mostly quantisation. Without mismatch the ratio term ran from −0.41% (ff, −20 C) to +0.81% (ss), because the replica's res_high_po source resistor follows the resistor corner (±14% in sheet resistance) while the coil's series resistance does not. We made three attempts, each a ``signoff sim`` run of the trim bench at the five corners on an edited copy of the schematic netlist:

   - Comparator input pair and latch pairs at twice their area. ss, −20 C went to +6.10%. The replica term fell only from 0.83% to 0.79%, since quantisation dominates it. Not kept.
   - Eleven source segments in place of ten (9% less resistance), which moved the ratio term by −0.4% at every corner. mean ± 3 sigma then lay within −5.37% and +5.71%, but the mismatch run still reached code 31. With the DAC's sink at 1.1 times the reference diode to regain range, the coarser step gave +6.58% at ss, −20 C. Not kept.
   - M1, M2, their replicas, the mirror diode and the VCAS stack at L = 0.3 instead of 0.25 (5.4 µm² for M1r), which lowered gm/Id and the ratio sigma at ss, −20 C from 1.55% to 1.26%. The match was retuned for the larger Cgs (Ls 1.0 nH, Lg 11.7 nH on the schematic) and the source resistor recentred at nine segments (11.3 Ω at tt, 8% under eight times the DC resistance of Ls). On the schematic mean ± 3 sigma lay within −4.70% and +4.41%. Kept.

   The cost is about 2 dB of gain and 0.5 dB of noise figure at the worst corner, both with wide margin. The extracted figures are in the README.

Replica source resistor at L = 0.51 µm
   The kit's Magic procedure draws res_high_po_5p73 at L = 0.5 µm with only 0.34 µm of resistor body, which Magic's rule P+ poly.1a refuses. The segments are now drawn and simulated at L = 0.51 µm, 0.6% more resistance.

Stress-free extraction
   Magic's extraction writes no sa, sb or sd, so the extracted core runs stress-free while the schematic carries the drawn values. The mirror diode, an island of two fingers, is the most stressed device, so the schematic picks codes about two lower than the extraction (10 against 12 at tt, 1.8 V). The core to replica ratio is the same in both (row core_ratio, 7.908 to 8.030 on the schematic, 7.906 to 8.028 extracted, with the DAC of 17 base units, ``signoff sim signoff/knivel_core.toml core_ratio`` with and without ``--schematic``).

Match after extraction
   The extracted gate net RFG carries 36.8 fF, against the 10 fF estimate on the schematic, and most of it is the finger structure itself (gate poly beside the contact strips). With Lg at 11.7 nH the worst S11 fell from −16.1 dB on the schematic to −13.3 dB extracted. Lg is the board part, so we retuned it to 10.8 nH on the extraction, which gives −21.4 dB at the worst corner.

DAC range run out at the low-resistor crossing
   These figures come from the extracted core in the fixture before the package, with an ideal supply. The section Crossings gives the same benches in the package. Without mismatch the search picked codes 6 (ff, 85 C, 1.98 V, high R and C) to 29 (ss, −20 C, 1.62 V, low R and C), and at the low-R crossing 11 of 60 mismatch samples ended at code 31, one of them out of range with its replica 4.6% short (design review D2). Read as a linear DAC these codes asked for 1.95:1 of current between the two crossings, more than the 18 base units leave room for. The cause was the leg switches, not the span. We swept all 32 codes with HALF off and on, at each corner and crossing, in copies of the trim decks that ``signoff sim`` wrote, with the search replaced by the sweep (scratch runs under ``build/scratch``). The 1/0.15 µm switches dropped up to 0.57 V at ss, −20 C, 1.62 V (the 16-unit leg at 1.48 V with VBIAS at 0.91 V), so the units of the 8 and 16 unit legs ran in triode. Code 16 gave less current than code 15 at 11 of the 14 corners and crossings: at the low-R crossing, with HALF on, the replica drop was 0.813 of Vref at code 15, 0.723 at code 16 and only 1.045 at code 31, so the codes above 16 were spent making up for weak legs.

   - A larger unit with fewer base units: the unit at 1/5 of the reference (a 10-finger pfet diode) with 10 base units. The search still chose 29 at the low-R crossing, because the larger legs dropped more across the same switches, and code 16 fell below code 15 even at ff, 85 C, 1.98 V, high R. Not kept.
   - Switches 4/0.15 µm, with the 18 base units: monotonic everywhere, codes 6 to 22 in the sweep. Kept, with one base unit fewer.

   bias_dac now has 4 µm leg switches and 17 base units. The unit stays 1/7 of the reference (Rref of 24 segments, the 14-finger pfet diode), so the step and the quantisation term are as before. At the low-R crossing code 31 now gives 1.173 of Vref, and the smallest step there is 0.71 of the mean step. With every leg at its weight, the current ratio between the two extreme crossings is about 1.7:1, 16 codes. The trim bench without mismatch (``signoff sim signoff/knivel.toml trim --samples 0`` at the five corners, and ``signoff sim benches/crossings.toml trim --samples 0`` with the corners and ``--at`` of ``make crossings``) picks:

   - tt 13, ss −20 C 22, ss 85 C 19, ff −20 C 9, ff 85 C 8 at the five corners, with errors from −0.12% to +0.68%;
   - ss at 1.98 V 9 (−20 C) and 8 (85 C), ff at 1.62 V 21 (−20 C) and 19 (85 C), ss low R 23 (−20 C) and 21 (85 C), ff high R 8 (−20 C) and 7 (85 C), with errors from −1.92% to +1.56%.

   Every code lies between 7 and 23, at least 7 codes from either end. The mismatch run of the trim bench (``signoff sim signoff/knivel.toml trim``, 30 samples at each of the five corners at 1.62 V) gave errors from −3.57% to +2.75% and codes from 16 to 25, with mean ± 3 sigma within −5.23% (ff, −20 C) and +5.10% (ss, 85 C), and Rrep the same draw at every step. Per corner, error, mean ± 3 sigma and codes were: tt −2.81% to +1.75%, −4.04% to +3.82%, codes 17 to 23; ss, −20 C −3.57% to +2.75%, −4.05% to +4.90%, codes 18 to 25; ss, 85 C −2.71% to +2.38%, −4.39% to +5.10%, codes 16 to 22; ff, −20 C −3.53% to +1.29%, −5.23% to +3.25%, codes 18 to 24; ff, 85 C −3.02% to +1.69%, −4.85% to +3.84%, codes 16 to 21. The first cut, in the same run at two corners (``--corner ff_m20C_1v98,ss_m20C_1v62``, with other draws, since the device count changed), gave mean ± 3 sigma of −4.63% to +2.79% at ff, −20 C and −4.41% to +4.90% at ss, −20 C, so the wider switches leave the spread about where it was. At tt and 1.62 V the search now picks code 20 without mismatch, where it picked 22.

   The layout draws the six leg switches 4 µm wide, level at the top with the 1 µm inverter pfets beside them, so the switch row's channel and the inverter row sit 3 µm lower and the bias cell is 3 µm taller. The unit array keeps its point-symmetric map, with one base pair turned into dummies in the outer rows. knivel_core passes DRC and LVS (85 devices, 15 ports), and the core to replica ratio is 7.906 to 8.028 (``signoff run signoff/knivel_core.toml``).

Calibration
-----------

Gate of M1 off its bias after the search
   In the first cut the whole bench and the search decks disagreed at ss, 85 C, 1.98 V (code 6 against 7, settled error +1.69% against +2.88%). With the current design the codes agreed there (4 and 4), but the whole bench read the core 2.4% higher than the trim bench at the same code, and at tt it chose code 9 against the search decks' 10. The cause is the gate of M1, which follows VBIAS through Rbias (55 kΩ) and the 10 pF board DC block with a time constant of 0.55 µs, while a search step lasts 100 ns. A scratch copy of the whole bench at tt that saved the gate and VBIAS showed the gate 23 mV below to 32 mV above VBIAS during the search, 8.3 mV above it 50 ns after DONE and 0.19 mV above it 2 µs after DONE. During the search Rbias therefore carries up to 0.6 µA into the mirror diode, which shifts the replica current by up to about 0.4%, and a decision whose drop lies that close to Vref can flip. At tt the target sits 0.22% from the boundary between codes 9 and 10, so both benches chose a valid code, with settled errors of −1.80% and +1.33%. We record the decision shift with its size rather than fix it. After DONE the whole bench now reads the settled window from 2 to 3 µs, not from 0.5 to 1.5 µs, and the tone starts at 6.7 µs. At ss, 85 C, 1.98 V the whole bench then read −1.00% against −1.33% from the trim bench at the same code.

Logic at transistor level
-------------------------

Trial bits shifted twice in one clock
   In the whole-circuit bench at tt the search lost a step (code 10000 went to 01100 in one clock), DONE came after 30 clocks and the code was 11 against 12 from the trim search. At ff, −20 C and 1.98 V DONE came after 41 clocks. The synthesised netlist fed all 20 flops straight from the CLK pin, whose edge is 1 ns through 50 Ω, so the trial shift chain raced. We now drive every flop from one clkbuf_8 inserted at synthesis, which is what a clock tree gives the drawn block. At tt and both ss corners the bench then gives 32 clocks, and at tt code 12, the same as the trim search.

Search bit lost at ff in the simulator
   With the clock buffered, DONE never rose at either ff corner. At ff, 85 C the trial bit vanished between bits 2 and 1, although the path between those flops is two gates. The same deck with reltol tightened to 1e-4, or with trtol tightened from 7 to 1, chose code 7 in 32 clocks, as the search decks do, so the loss came from the simulator's truncation-error control stepping over the flops' fast internal edges. The whole bench now sets trtol to 1 and keeps a 1 ns maximum step, and every corner gives 32 clocks and the search decks' code.

Layout
------

Stale cells in the build folder
   Magic's load reads a cell from its folder when a .mag of that name is there, so a second run of the layout script drew the new geometry over the old one and shorted OUT to the drain node between M1 and M2. The script now deletes the .mag files of an earlier run first, and two builds in a row give the same GDS.

Short in the bias cell's wiring channel
   The first LVS run of the bias cell found B1 to B4, HALF and VBIAS joined, because their straps met in the wiring channel that the switch and inverter rows share under the unit array. Each net now takes its own track in that channel.

Wire loads against the estimates
   The estimated loads of the first cut were too small. Extracted, PGATE carries 154 fF against 20 fF, VBIAS 79 fF against 20 fF and RFG 37 fF against 10 fF. PGATE and VBIAS settle within the 25 clocks of the settle count, and the whole bench, which simulates the extraction, gives 32 clocks at every corner. The estimates left the sheets when the layout took their place.

Package
-------

The figures in this section come from ``signoff sim signoff/knivel.toml`` runs of the ac, sp and noise benches on the extracted core, in the package fixture, each on an edited copy of the project where a note names a change that was not kept.

Gain lost through the supply bond wire
   Every bench first fed VDD from an ideal source and tied VSS to the bench's ground. The tank returned its MIM to VSS while Lout and the damping resistor went to VDD, so the tank's circulating current closed through the 14.6 pF of supply decoupling, and design review finding D1 records 9.5 dB of gain at ff, 85 C, 1.98 V once VDD came through one bond wire. Every deck now feeds the IP through the package subcircuit of ``benches/fixture.spice``, the tuning MIM goes from OUT to VDD beside Lout and the damping resistor, and the decoupling is 40 pF. The gain at ff, 85 C, 1.98 V came back to 15.03 dB against 15.1 dB with the ideal supply.

Supply resonance with plain decoupling
   With 40 pF of plain MIM between VDD and VSS, mu fell to 0.90 at 0.77 GHz at tt, where the bond wire and the decoupling resonate. By hand calculation the supply impedance peaks near 270 Ω there, a Q of about 50, since only the wire's 0.1 Ω damps it. Half of the decoupling now returns through an 8 Ω res_generic_po resistor (10 by 1.65 µm), which takes the peak under 20 Ω. mu at tt came back to 1.39, limited at 20 GHz as before. Damped halves of 16 and 11 MIMs, through 4.8 and 2.9 Ω, gave the same mu, and we kept 40 pF in all.

Match with the downbond in the degeneration
   The paddle's 0.1 nH adds to Ls in the input loop. With Lg at 10.8 nH the input's series resonance sat near 2.415 GHz, and the worst S11 in the band was −20.3 dB at ss, 85 C, 1.62 V. Ls at 0.9 nH lowered Re(Zin) and gave −17.6 dB there, so we kept Ls and moved the board's Lg. 10.4 and 11.2 nH gave −19.9 and −16.2 dB at the same corner, and 10.7 nH gives −21.6 dB at the worst corner.

Gain margin at ff, 85 C
   In the package the gain at ff, 85 C, 1.98 V read 15.04 dB, too close to the 15 dB that we hold in the package for a quantisation step of the trim to move it below. The tank's damping resistor went from 1.9 to 2.3 µm of res_high_po_5p73 (175 to 198 Ω), which raised the gain there to 15.58 dB and at ss, −20 C, 1.62 V from 17.17 to 17.72 dB, with S11 and mu unchanged within 0.1 dB and 0.001.

Gain step
---------

The figures in this section come from the ac, sp, noise and step benches on the extracted core in the package fixture, unless a note says that they come from the schematic. Runs with the enables driven straight from sources, or with another buffer, were made in scratch copies of those benches under ``build/`` with ``signoff sim``.

Noise figure in the low-gain modes
   The first cut met every gain-step row on the schematic but missed the noise figure rows in the low-gain modes. At tt, ss, 85 C and ff, 85 C it read 5.61, 6.71 and 6.89 dB in mode 01 against 6 dB, 9.78, 11.03 and 11.57 dB in mode 10 against 9 dB, and 14.62, 15.85 and 16.83 dB in mode 11 against 14 dB. The tank, the buffer and the mixer model keep their noise at RFOUT in every mode while the signal falls by the step. A through island's own channel noise also reaches OUT almost whole in the low modes, because the other islands hold DRAIN1 at about 1/(8 gm) and do not degenerate it. A .noise summary in mode 11 at ff, 85 C gave about 30% of the output noise to the mirror diode and the DAC units through VBIAS and the buffer tail's gate, 19% to the follower, 15% to the tail, 12% to the one through island, 13% to the tank's damping resistor and 7% to the loss of Lout. We made three attempts, each on the schematic at the same three corners:

   - An RC filter of 55 kΩ and 0.8 pF at the tail's gate, which keeps the noise of VBIAS out of the tail. Mode 01 read 4.93, 6.10 and 6.00 dB, mode 10 8.73, 10.15 and 10.31 dB, mode 11 13.28, 14.76 and 15.29 dB. Kept.
   - With the filter, the follower at 192 µm (32 fingers of 6 µm) in place of 96 µm, near weak inversion, which raises its transconductance at the same 1 mA and lowers both its own noise and the tail's at RFOUT. Mode 01 read 4.69, 5.95 and 5.56 dB, mode 10 8.32, 9.91 and 9.61 dB, mode 11 12.67, 14.43 and 14.34 dB. Kept.
   - With both, the tail at 2 mA. Mode 01 read 4.50, 5.61 and 5.32 dB, mode 10 7.98, 9.39 and 9.22 dB, mode 11 12.20, 13.73 and 13.81 dB. Mode 10 still missed, and two channels with 2 mA buffers would draw about 12.9 mA against the specification's 12 mA. Not kept. A tail degenerated by 150 Ω at 84 µm lost current at ss (0.68 mA at 85 C) and read 10.12 dB in mode 10 there, and a 384 µm follower read 9.93 dB there. Neither was kept.

   On the extracted core the kept design reads, over the five corners, 4.02 to 6.35 dB in mode 01, 7.46 to 10.45 dB in mode 10 and 11.82 to 15.09 dB in mode 11, worst at ss, 85 C, 1.62 V (sign-off run). Modes 10 and 11 also miss at ff, 85 C (9.90 and 14.78 dB). On the schematic at ss, 85 C in mode 10, the follower and the tail make 38% of the output noise, the through and dump islands 29%, the tank 25% and M1 with Lg 4%. With a noiseless buffer the extracted figure there would be about 8.4 dB, so 9 dB needs the buffer's noise cut to about a quarter, which asks for about 2.5 times the follower's transconductance at the same current. A 1 mA follower near weak inversion cannot give it, and more current does not fit two channels in the supply budget. The tank's share falls only with more gain in high gain, and the islands' share is the cost of steering. The three rows stay in ``signoff/pending`` with these figures.

   The filter and the wider follower also move the high-gain path. Against the package's sign-off run the gain rose by up to 0.63 dB (ff, 85 C) and the noise figure fell by up to 0.44 dB (same corner). The step itself costs less than 0.1 dB of either (datasheet, Gain step).

Comparisons in the control language
   The first mode loop of a scratch deck read ``(mode > 0)``, which ngspice takes for an output redirect, so the loop ran with stale levels and every mode read the gain of one island. The decks compare with ``gt`` and, in the benches, step the modes with ``foreach`` over the pin codes.

Channel cascode bias and the trim's spread
   The channel's cascode now has its own feed and diode stack, apart from the replica's, so the two stacks' mismatch sets DRAIN1 against M1r's drain, and M1 against M1r. Over the mismatch run the trim error's sigma rose from 1.31 to 1.50% to 1.45 to 1.63% at the five corners, and mean ± 3 sigma reaches −6.16% at ff, −20 C (sign-off run), past our own ±6% target but inside the row's ±8%. The mismatch draws of every device also changed with the netlist, so the shift of the means is not all from the stacks.

Whole-circuit code at ff, 85 C
   The whole bench now chooses code 7 at ff, 85 C, 1.98 V, where the search decks choose 8, and its settled error is −2.94%. A scratch copy of the whole bench that saved the comparator's inputs showed the drop across Rrep 0.35 mV above Vref at the decision on code 8, with the gate of M1 45 mV above VBIAS (design review C1). The same copy with the former buffer read 0.30 mV below and kept the bit. The decision lies within 0.1% of the boundary, and the lag of the gate moves it by more than the 0.4% that C1 records at tt, so either code is a valid trim. We record it.

Search steps from the operating point
   With the islands and switches the extracted core has 151 devices, and a trim sample took about 60 s alone against 24 s before, most of it in the six transients of the search. Each step of the search decks starts from its own operating point with the trial code already settled, so the comparator clock now rises 5 ns in and the step ends at 15 ns. The codes at the five corners and the trim error at tt without mismatch (−0.17%) are unchanged, and a trim sample takes about 20 s (``signoff sim signoff/knivel.toml trim --samples 0`` at the five corners).

Reference that holds after the trim
-----------------------------------

Unless a paragraph names another run, the figures in this section come from schematic runs of scratch decks under ``build/trials`` with ``signoff sim ... --schematic``: the reference alone with an injection at its sense input or a supply ramp, and a copy of the drift bench, one search and then the supply and the temperature moved with the code kept. The sign-off figures are in the datasheet.

Miller zero in the right half plane
   The first OTA had a sink of four tail units and a Miller MIM of 1.8 pF behind a 22 kΩ resistor. The loop gain carries the factor gm·Rref of MREG, about 8, so the crossover lies near 8·gm1/Cc, close to the zero at gm2/Cc of the second stage. The phase margin read 20° at tt, 1.62 V and −2° at ff, −20 C, 1.62 V. With a larger zero resistor the loop gain flattened above the zero and crossed 0 dB only near 60 MHz at 1.98 V. We raised the sink to 16 tail units (about 5 µA), so that gm2 stands far above 8·gm1, and set the zero resistor to 15 kΩ with 3.2 pF. The margin then read 70° to 90° at the five corners and both supply ends.

Reference too slow at power-up
   The first CI run with the reference (commit 74aa733) missed the whole bench's current row at two corners, with codes 3 at tt, 0 at ss, 85 C and 15 at ff, 85 C where the search decks chose 21. At power-up the OTA's output sits high, MREG and MCOPY carry several times their current, and the first stage must slew the Miller MIM down by about 1 V with its 0.3 to 0.9 µA tail. A scratch run of the reference alone, supply ramped in 0.2 µs, read MCOPY 341% high at 2.5 µs and 125% high at 3 µs at tt, while the first decision falls about 3 µs after the ramp. The same slewing showed in the supply step record (Supply step, below). In a pair in weak inversion the slew rate and the crossover are tied, so we moved the pair into strong inversion (W/L of 1/4 µm at L = 4 µm), gave the tail four bias units, the sink 32 and the second stage 32 fingers at the mirror's current density, and cut the MIM to 1.15 pF (24 by 24 µm) behind 9 kΩ (L = 8 µm). The reference alone then settles within 0.4% in 1 µs at ss, 85 C and faster elsewhere, FORCE sits within 0.9 mV of VREF, and the loop bench reads 68° to 98° of margin at the five corners and both supply ends on the schematic. A 14 µm zero resistor with the smaller MIM let the loop gain flatten above 0 dB again at ss, −20 C, 1.98 V (53°), so it stays at 8 µm. On the extracted core the loop bench then read 62° at ff, −20 C, so the MIM is now 28 by 28 µm (1.57 pF), which read 69° or more in a scratch copy of the loop bench at four corners, extracted.

Supply drift of the first cut
   With the unit at one 1 µm finger, 47 base units and a 7-finger PGATE diode, the codes sat at 15 to 17 at the five corners, but the core current moved by +3.33% at ss, −20 C from 1.62 to 1.98 V and by −3.09% at ff, −20 C from 1.98 to 1.62 V. Split by stage at ss, −20 C, MCOPY against MREG gave +0.94%, the DAC against MCOPY +0.97% and the core against the DAC +1.38%. The cascode bias was the largest term. Its two stacked nfet diodes needed about 1.57 V at ss, −20 C, so the VCAS feed sat in triode 50 mV under VDD at 1.62 V, and VCAS and M1's drain followed the supply. We made three attempts, all on the schematic at the five corners:

   - The lower diode of each stack replaced by a 0.35 µm res_high_po whose drop tracks Rref. VCAS fell to 1.21 to 1.27 V and no longer followed VDD, but M1 at the lower drain voltage moved more with each millivolt, and the drift read −3.09% to +2.78%. A lower device with its gate on VCAS instead collapsed VCAS to 0.8 V and sent the search to code 31. Not kept.
   - MREG and MCOPY at L = 2 µm (20 µm wide) for a smaller drain conductance, with the resistor stack. The drift read −2.96% to +2.62%. Kept.
   - The lower diode of each stack as a low-threshold nfet of 12/0.3 µm, which holds VCAS at 1.33 to 1.49 V, clear of VDD at 1.62 V. The drift read −2.26% to +2.30% and the temperature drift −1.19% to +1.24%. Kept. DAC units at L = 2 µm in place of 1 µm, tried alongside, gave no gain (−2.86% to +2.71% with the resistor stack). Not kept.

Codes after extraction
   The schematic carries the drawn stress of the two-finger VBIAS diode and the extraction does not, so with the finer step the extracted search sits about six codes above the schematic's: code 22 against 16 at tt, 1.62 V without mismatch with 47 base units (``signoff sim signoff/knivel.toml trim --samples 0 --at vdd=1.62``, with and without ``--schematic``). The first CI run with the reference (74aa733) then put the mismatch run's codes at 19 to 30, one sample at code 30 at three corners, while the code row judged tt alone. We raised the base to 53 units, which turned 13 dummies of the unit map's active block into base units in point-symmetric pairs, and gave the code rows every corner. The extracted search then picks 14 to 16 at the five corners without mismatch, and 15 at tt, 1.62 V, which the untrimmed bench now holds. The step stays one unit, about 1.4% of the core current at code 16. At the crossings of highest and lowest code (``make code-crossings``, extracted) the mismatch run put the codes at 11 to 21 (ss, −20 C, low R, 1.62 V) and 8 to 18 (ff, 85 C, high R, 1.98 V), with a code sigma of 2.33 and 2.34 and mean ± 3 sigma of −4.14% to +3.23% and −2.58% to +4.56%.

Supply step
   The supply step record first read the core current 6.1% high at the end of a 100 mV ramp in 1 µs at tt, settling to +0.48% (extracted, ``make supply-step`` on 74aa733). A scratch copy that printed the reference's nodes showed FORCE 30 mV under VREF at the end of the ramp. The Miller MIM sits between a node that follows VDD and one that stays put, so the ramp drew 0.32 µA through it, about two thirds of the first stage's tail at the time. With the start-up fix above the lag fell to 9 mV and the peak to +1.7% on the schematic. On the extracted core with the 28 µm MIM, ``make supply-step`` now reads a peak of +2.34% at the end of the ramp, +0.46% after it and 0.06 dB more gain at 1.9 V.

Trim spread against 5%
   The mean ± 3 sigma of the trim error over the mismatch run reached +5.25% at ss, 85 C in the first CI run with the reference and +5.14% at ss, −20 C with the faster reference and 53 base units (``signoff sim signoff/knivel.toml trim`` at ss, −20 C, ss, 85 C and ff, −20 C, extracted). The core to replica ratio carries a sigma of 1.1 to 1.4% from the mismatch of M1r and M1, and its mean moves from about −0.6% at ff, −20 C to +0.8% at ss, so 3 sigma with the slow corners' mean leaves no room. We made three attempts:

   - The replica's source resistor as a res_generic_po of 10/2.3 µm, which does not follow the resistor corner, on the schematic without mismatch. The ratio's mean spread between ff, −20 C and ss, 85 C grew from 1.46% to 1.84%, so the resistor corner partly offsets the process spread. Not kept.
   - Ten source segments in place of nine, which moved the ratio's mean by about −0.4% on the schematic's mismatch run. The drawn core's ratio then fell to 7.879 at ff, −20 C, under its row's 7.88. Not kept.
   - Ten segments at L = 0.61 µm, about half the shift. The core ratio held (7.897 to 8.019), but the new netlist drew other mismatch values, and the trim error's sigma rose to 1.40 to 1.75%. Mean ± 3 sigma read −5.86% at ff, −20 C and −5.40% to +5.09% at ss, −20 C. Not kept.

   The design keeps nine segments at L = 0.51 µm. The row stays in ``signoff/pending`` with its figure from the sign-off run. A larger replica would lower the ratio's sigma, at the cost of the replica current that the 1:8 ratio fixes.

Noise figure with the reference
   Against the sign-off run of the gain step (12b2117), the CI run on 431c8be reads the mode-00 gain 0.04 to 0.48 dB lower and the noise figure 0.01 to 0.17 dB higher, most at ff, 85 C (15.75 dB and 2.75 dB), all rows still met. The low-gain rows, already open, moved by up to 0.43 dB (mode 10 at ff, 85 C, 10.33 dB). The largest change in the core's operating point is the cascode bias, 1.33 to 1.49 V in place of about 1.55 V and more, which lowers M1's drain voltage. We have not split the change by cause.

Untrimmed bench held another code than it printed
   The untrimmed bench printed the held code from a variable but set the bit sources by hand, so after the code moved it printed 22 and then 15 while it still held code 20, and the CI runs on 431c8be and 11c1ed6 read the untrimmed spread at code 20. The bench now sets each bit from the held code. At tt, 1.62 V without mismatch it then reads −0.170%, the same as the trim bench at code 15 (``signoff sim signoff/knivel.toml untrimmed --samples 0 --at vdd=1.62``).

Loop gain by voltage injection alone
   The first loop deck injected a voltage at the 0 V source between FORCE and the OTA's sense input and read −v(FORCE)/v(SENSE). Above about 30 MHz the sense input no longer loads FORCE lightly, and the gain read that way rose back through 0 dB near 350 MHz, so no margin could be read. The loop bench now also injects a current at SENSE and combines the two runs by Middlebrook's method, which crosses 0 dB once at every corner and supply. A loop gain that crosses more than once prints no figure, and the row fails.

Benches
-------

pi in netlist expressions
   The coil model used pi in a parameter expression, which ngspice 45 does not define outside the control language. The model now writes 2π as a number.

Full-code supply current
   The full-code deck first summed the currents of the supply source and of the replica's sense source and read 12.1 mA. The replica is fed from the supply node through that sense source, so its current is already part of the supply current, and with the two sources' opposite signs the sum left it out. The deck now reads the supply source alone, 13.1 mA.

Shared trim search
   A control script read with ``source`` replaced the circuit with an empty one. The search is now a ``.control`` block in ``benches/search.spice``, included by each deck ahead of its own block. Vectors made with ``let`` die with their plot at every new analysis, so the search keeps its state in shell variables.

Poly resistor noise
   The noise figure counts Rbias, the load resistor and the mixer model only if res_high_po makes thermal noise in ngspice. The noise deck drives a 1 kΩ res_high_po segment and an ideal 1 kΩ resistor with 1 mA each and compares their noise densities per ohm at 1 MHz. The ratio was 1.000 at all five corners (``signoff sim signoff/knivel.toml noise``), and row poly_resistor_noise keeps it within 10%.

Noise plot
   ``setplot previous`` after ``noise`` moved to the constants plot and lost the spectrum. After a one-point ``noise`` the spectrum plot is already the current one, so the deck reads it directly.

Lost two-tone run from a file name
   The first one-power run of the two-tone bench ran 10 minutes and then stopped on ``Error: index.txt: no such variable``. ngspice read ``tones$index.txt`` as the variable ``index.txt``, because a dot may be part of a variable name, and ``tones${index}.txt`` was not expanded either. The deck now writes ``tones{$index}.txt``.

Step size of the two-tone bench
   At a 1 ps maximum step one power took 10.6 minutes on the extracted core. A 2 ps step keeps each power's intercept within 0.1 dB of the 1 ps run, while 4 ps moves it by up to 0.11 dB at −30 dBm. The bench uses 2 ps. Scratch runs under ``build/iip3_work`` also showed that reltol = 1e-4 moves the −40 dBm intercept by at most 0.07 dB, and that a window from 250 ns in place of 50 ns moves the −30 dBm intercept by 0.03 dB.

Comparator clock during the tones
   The 10 MHz comparator clock would put sidebands of the two tones onto the third-order frequencies. The two-tone bench holds it low after the search, as the logic does after DONE.

Comparator
----------

Wrong decisions from a NAND latch
   The first set-reset latch, driven straight from the StrongARM outputs, answered 0 to every ±1 mV input. Its input capacitance depends on the state it holds, which unbalanced the StrongARM by several mV. Inverters now buffer both outputs into a NOR latch.

Glitches on OUT
   A 4/0.15 µm tail and mid-threshold buffers let both latch outputs droop to 0.77 V when a decision repeated, and OUT glitched for about 0.5 ns. A 1/0.3 µm tail and low-threshold buffers keep the droop above 0.95 V.

Offset
   A 16 µm² input pair at L = 1 µm with 1 µm² latch pairs gave an offset sigma of 1.68 mV. A 20 µm² pair at L = 0.5 µm with 2 µm² latch pairs gives 1.05 to 1.21 mV over three corners (30 fixed-seed samples each, cell bench outside the project).

Buffer
------

Noise of the tail and the follower
   The tail copied VBIAS straight from the mirror diode, so the diode's and the DAC's noise reached RFOUT through it, and in the low-gain modes the buffer set most of the noise figure. The tail's gate now sits behind 55 kΩ and 0.8 pF, and the follower is 192 µm wide (Gain step, Noise figure in the low-gain modes).

Gain short at ss, 85 C
   A 64 µm follower gave 0.742 at 2.44 GHz at ss, 85 C, because body effect and output conductance cap the gain. 96 µm (16 fingers of 6 µm at L = 0.15 µm) gives 0.756 to 0.812 over the five corners, at about 65 fF of input capacitance (cell bench outside the project).

Model
-----

No series inductance at the extracted gate
   A least-squares fit of Im(Zin) = ωL − 1/(ωC) over 2.40 to 2.48 GHz gave L = −0.12 nH at tt. The reactance times ω at RFIN is nearly flat from 1.5 to 3.5 GHz (−2.69e12 to −2.87e12) and grows more negative with frequency, so the gate shows none of Ls's inductance. With up to 70 fF of shunt capacitance added to the fit, L stayed between −0.39 and +0.37 nH. We hold lin at zero and fit cin alone over the band, and rin is the band mean of Re(Zin). The model's S11 lies within 0.3 dB of the sp bench's at every corner.

Excess phase of the tank target
   The first tank fit, on Im(1/Zt) over 2.40 to 2.48 GHz, put the model's gain peak at 2.25 GHz where the transistors peak at 2.45 GHz. The gain was right at 2.44 GHz but 0.67 dB off at the band edge and up to 5 dB off at 2 GHz. The target's phase crosses zero at 2.32 GHz while its magnitude peaks at 2.52 GHz, with −29° at the peak. That is an excess lag of the cascode and follower that a parallel tank cannot hold. We now fit the magnitude alone, by linear least squares on 1/|Zt|² with relative weights over 1.5 to 3.5 GHz.

Gain error zero by construction
   The second fit met Re(Zin) and |Zt| at 2.44 GHz exactly, so gain_error_db read below 1e-5 dB at every corner and the model row could not fail. We dropped both exact points. rin is the band mean and rt comes out of the same least squares as lt and ct, so the gain at 2.44 GHz is a residual of the fit. It now reads 0.03 to 0.05 dB over the five corners (``signoff sim signoff/knivel.toml model`` at the five corners, extracted core).

Least squares singular in hertz
   The reactance fit was singular with ω in rad/s, because its columns differed by 40 decades. The columns are now scaled to the band, and the cubic's to its largest voltage.

Noise split at a bound
   With the noise figure from one source impedance at three frequencies within 80 MHz, the fit could not tell a noise voltage from a noise current, and en or in sat at its bound of zero at four corners. The transistor deck now runs .noise from four source impedances in each mode, and the model carries the correlation of en and in from one shared unit noise source. en and in lie above zero in every mode at every corner, and only the correlation reaches its bound of 1, at ss, 85 C in mode 11 (sign-off run).

Offsets in compose
   The model bench first stepped the board's Lg from a vector composed as ``values 0 -3n``, which ngspice read as one value, the difference. The bench now scales the source resistance and Lg by positive factors, composed from the list that the bench writes into the deck.

Noise parameters of OSDI models in ngspice
   After a .noise sweep of more than one point, ngspice leaves the integrated plot current, so the bench reads the spectrum from the plot before it. altermod on the compiled model changed en but not in, so each noise case of the fit has its own model card.

OpenROAD flow
-------------

Comparator clock latency through the latch
   Defined with ``-divide_by 1 -invert``, the clock on cmp_clk took 5.33 ns of late latency at both corners, because OpenSTA traced it through the enable latch, and the cmp input lost about 3.6 ns of slack. The generated clock is now ``-combinational``.

Slow Liberty
   The first slow corner was ss_100C_1v60. At 1.60 V the kit's ss cells are slower at −40 C (cmp to code slack 16.98 ns against 17.58 ns), so the flow now times ss_n40C_1v60.

Corners mixed in one session
   With both corners loaded in one OpenSTA session, the fast hold check on the outputs used the slow corner's latency of the comparator clock. The timing script now loads one corner at a time.

Clock gating check
   ``set_clock_gating_check`` on the whole design crashes OpenSTA (signal 11 in ``Genclks::copyGenClkSrcPaths``), so the SDC has none, and OpenSTA does not infer the gating check on the nor2b that drives cmp_clk. At the slow corner the latch output settles 2.5 ns after the rising edge of CLK, against the falling edge at 50 ns. The Icarus bench checks that cmp_clk never rises while CLK is high.

Setup slack of exactly zero
   The worst setup slack reads 0.00 ns at both corners. It is the path into the enable latch of cmp_clk, which borrows 1.35 ns of its 50 ns transparent window, and OpenSTA gives a borrowing path zero slack. The worst flip-flop path keeps 8.8 ns at the slow corner. A gate built from the kit's clock gate cell would report the margin directly, but it would change the netlist of the whole-circuit bench, so we kept the latch. The flow bench now prints the latch's time borrowed (1.35 ns), the window left to it (49.01 ns) and the worst setup slack of the other paths (8.84 ns) beside the row's figure (``signoff sim signoff/knivel.toml flow``).

Crossings
---------

``make crossings`` runs the ac, sp, noise, step, trim and whole benches without mismatch at the crossings that the supply and passive ranges allow, on the extracted core in the package fixture, the full trim code on the schematic, and the trim bench's mismatch run at the crossings of highest and lowest code. The figures below come from one run of the target on the commit that added the gain step (40 minutes on 8 cores, beside the four runs of ``make iip3``). The target ended with an error, because our own row trim_error_nominal missed at two crossings and the noise figure rows of the low modes missed at four (below), and every group ran.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code, whole and search
     - Settled error, whole (%)
     - Gain (dB)
     - S11 (dB)
     - NF (dB)
     - mu
     - Steps of 01, 10, 11 (dB)
     - NF in 01, 10, 11 (dB)
     - Step time (ns)
   * - ss, −20 C, 1.98 V
     - 9, 9
     - 0.68
     - 18.08
     - −22.5
     - 1.79
     - 1.29
     - 6.10, 11.97, 17.66
     - 4.30, 7.73, 11.90
     - 4.9
   * - ss, 85 C, 1.98 V
     - 8, 8
     - 1.78
     - 16.82
     - −23.0
     - 2.95
     - 1.25
     - 6.10, 11.99, 17.72
     - 6.19, 10.24, 14.85
     - 4.9
   * - ff, −20 C, 1.62 V
     - 21, 21
     - −1.54
     - 17.25
     - −21.8
     - 1.60
     - 1.45
     - 6.17, 12.22, 18.29
     - 4.10, 7.58, 11.97
     - 4.1
   * - ff, 85 C, 1.62 V
     - 19, 19
     - −0.13
     - 15.99
     - −22.9
     - 2.65
     - 1.39
     - 6.18, 12.26, 18.38
     - 5.92, 10.06, 14.98
     - 4.5
   * - ss, −20 C, 1.62 V, low R and C
     - 24, 24
     - 0.13
     - 16.89
     - −21.1
     - 1.70
     - 1.42
     - 6.17, 12.23, 18.32
     - 4.29, 7.88, 12.38
     - 4.3
   * - ss, 85 C, 1.62 V, low R and C
     - 21, 21
     - −0.12
     - 15.61
     - −23.5
     - 2.81
     - 1.38
     - 6.17, 12.26, 18.41
     - 6.14, 10.36, 15.33
     - 4.7
   * - ff, −20 C, 1.98 V, high R and C
     - 8, 8
     - 0.18
     - 18.38
     - −24.1
     - 1.69
     - 1.31
     - 6.10, 11.95, 17.61
     - 4.11, 7.42, 11.47
     - 5.2
   * - ff, 85 C, 1.98 V, high R and C
     - 7, 7
     - 1.09
     - 17.07
     - −22.6
     - 2.81
     - 1.25
     - 6.10, 11.97, 17.67
     - 6.01, 10.00, 14.55
     - 4.8

Every crossing calibrates in 32 clocks, the whole bench chooses the search decks' code, every row of the specification holds, and every gain step, S11, mu and core-current row of the gain step holds. With the downbonds doubled to 0.2 nH mu stays at the values above, set at 20 GHz, and |S11| stays below 0.9999 from 0.1 to 20 GHz in every mode. The codes run from 7 (ff, 85 C, 1.98 V, high R and C) to 24 (ss, −20 C, 1.62 V, low R and C), so every code lies at least 7 codes from either end of the range.

The noise figure in the low modes misses its rows at the four hot crossings, as it does at ss, 85 C and ff, 85 C among the corners (Gain step, Noise figure in the low-gain modes). The worst is 6.19 dB in mode 01 (ss, 85 C, 1.98 V), 10.36 dB in mode 10 and 15.33 dB in mode 11 (both ss, 85 C, 1.62 V, low R and C).

The mismatch run of the trim bench, 30 samples at each of the two crossings at its own supply:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Codes
     - Code sigma
     - Trim error, least to greatest (%)
     - Mean ± 3 sigma (%)
   * - ss, −20 C, 1.62 V, low R and C (highest code)
     - 20 to 25
     - 1.58
     - −4.19 to 1.66
     - −5.29 to 2.65
   * - ff, 85 C, 1.98 V, high R and C (lowest code)
     - 5 to 8
     - 0.96
     - −2.24 to 3.25
     - −4.45 to 5.13

No sample reaches code 0 or 31, and the highest code, 25, leaves 6 codes of range.

Our own row trim_error_nominal (±1.5% at tt without mismatch) misses at two crossings, −1.51% at ff, −20 C, 1.62 V and +1.53% at ss, 85 C, 1.98 V. The row applies at tt only. At code 8 one step of the DAC is 4% of the current, so quantisation alone reaches ±2% there. The specification's ±8% holds.

At the full code with HALF, at ff, −20 C, 1.98 V on the schematic, the whole analog part draws 13.3 mA with 8.7 mA in the core. M1 keeps 0.33 V and M2 1.16 V above their saturation voltages, read from the replica pair at the same current density. Only a failed search can reach this state. The coils are modelled for 15 mA. The straps of the drawn core (SRC on metal 4 of 3.0 µm with metal 3 of 1.3 µm, OUT on metal 4 of 4.7 µm with metal 3 of 1.4 µm, DRAIN3 like OUT) were not checked against an electromigration limit.

Run times
---------

Each figure is wall time on this machine, one ngspice thread a run. The gain step took the extracted core from 85 to 151 devices in the schematic, and from 372 to 590 devices and from 334 to 721 capacitors in the extraction, where every finger is a device of its own and the dummies count and added the decode's kit cells to every small-signal deck, so every transient runs about 2.5 times longer than before it. The search decks now decide 5 ns into each step (Gain step, Search steps from the operating point), which won back most of it for the benches that search. The figures at one corner come from runs of the eight benches at tt at once on 8 cores, after the gain step.

.. list-table::
   :header-rows: 1

   * - Run
     - Budget
     - Measured
     - Source
   * - ac, one corner, four modes
     - 20 s
     - 29 s, over budget
     - ``signoff sim signoff/knivel.toml ac --corner tt_027C_1v80 --samples 0``
   * - sp, one corner, four modes at two downbonds
     - 20 s
     - 56 s, over budget, eight sweeps
     - the same for sp
   * - noise, one corner, four modes
     - 20 s
     - 30 s, over budget
     - the same for noise
   * - step, one corner
     - 1 min
     - 68 s, over budget, a 700 ns transient
     - the same for step
   * - trim, one sample
     - 15 s
     - 23 s at tt, over budget (24 s before the gain step with the 100 ns search steps, about 60 s with the gain step and those steps)
     - the same for trim
   * - untrimmed, one sample
     - 15 s
     - 10 s
     - the same for untrimmed
   * - whole, one corner
     - 3 min
     - 9 min 51 s at tt, over budget (4 min 48 s before the gain step)
     - the same for whole
   * - knivel_core checks (DRC, LVS, extraction, core_ratio, fault)
     - 1 min
     - 27 s
     - ``signoff run signoff/knivel_core.toml`` in CI
   * - model, one corner, four modes
     - 1 min
     - 56 s
     - the same for model
   * - flow
     - 3 min
     - about 1.5 min on 2 cores
     - ``signoff sim signoff/knivel.toml flow``
   * - iip3, three powers
     - outside CI
     - 43 to 46 min a mode, the four modes at once beside ``make crossings``
     - ``make iip3``
   * - p1db, 13 powers
     - outside CI
     - 29 min a mode, the four modes at once beside other runs
     - ``make p1db``
   * - envelope
     - outside CI
     - 15 min on one core
     - ``make envelope``
   * - crossings
     - outside CI
     - 40 min on 8 cores, beside ``make iip3``
     - ``make crossings``
   * - sign-off of knivel.toml in CI
     - 20 min
     - 17 min 56 s for its rows and 2 min 54 s for its five faults
     - ``make signoff``
   * - whole of CI on 8 cores
     - 30 min
     - 21 min 37 s, against 17 min 27 s before the gain step
     - ``bash .ci/run`` in a clean clone of commit 12b2117 with an empty HOME

The whole bench first took 3 min 6 s at tt, over its budget, once trtol was tightened. We shortened the supply ramp to 0.2 µs, which brought it to 2 min 45 s. Moving the settled window to 2 µs after DONE added 1.6 µs of simulated time, and the extracted core added the rest.
