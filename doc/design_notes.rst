Design notes
============

These notes keep each design failure that we met while building the first cut, with its cause and fix. Figures come from the schematic, simulated in ngspice 45 with the kit's models, unless a note says otherwise.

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

Logic at transistor level
-------------------------

Trial bits shifted twice in one clock
   In the whole-circuit bench at tt the search lost a step (code 10000 went to 01100 in one clock), DONE came after 30 clocks and the code was 11 against 12 from the trim search. At ff, −20 C and 1.98 V DONE came after 41 clocks. The synthesised netlist fed all 20 flops straight from the CLK pin, whose edge is 1 ns through 50 Ω, so the trial shift chain raced. We now drive every flop from one clkbuf_8 inserted at synthesis, which is what a clock tree gives the drawn block. At tt and both ss corners the bench then gives 32 clocks, and at tt code 12, the same as the trim search.

Search bit lost at ff in the simulator
   With the clock buffered, DONE never rose at either ff corner. At ff, 85 C the trial bit vanished between bits 2 and 1, although the path between those flops is two gates. The same deck with reltol tightened to 1e-4, or with trtol tightened from 7 to 1, chose code 7 in 32 clocks, as the search decks do, so the loss came from the simulator's truncation-error control stepping over the flops' fast internal edges. The whole bench now sets trtol to 1 and keeps a 1 ns maximum step, and every corner gives 32 clocks and the search decks' code.

Benches
-------

pi in netlist expressions
   The coil model used pi in a parameter expression, which ngspice 45 does not define outside the control language. The model now writes 2π as a number.

Shared trim search
   A control script read with ``source`` replaced the circuit with an empty one. The search is now a ``.control`` block in ``benches/search.spice``, included by each deck ahead of its own block. Vectors made with ``let`` die with their plot at every new analysis, so the search keeps its state in shell variables.

Poly resistor noise
   The noise figure counts Rbias, the load resistor and the mixer model only if res_high_po makes thermal noise in ngspice. The noise deck drives a 1 kΩ res_high_po segment and an ideal 1 kΩ resistor with 1 mA each and compares their noise densities per ohm at 1 MHz. The ratio was 1.000 at all five corners (``signoff sim signoff/knivel.toml noise``), and row poly_resistor_noise keeps it within 10%.

Noise plot
   ``setplot previous`` after ``noise`` moved to the constants plot and lost the spectrum. After a one-point ``noise`` the spectrum plot is already the current one, so the deck reads it directly.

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

Gain short at ss, 85 C
   A 64 µm follower gave 0.742 at 2.44 GHz at ss, 85 C, because body effect and output conductance cap the gain. 96 µm (16 fingers of 6 µm at L = 0.15 µm) gives 0.756 to 0.812 over the five corners, at about 65 fF of input capacitance (cell bench outside the project).

Run times
---------

Each figure is wall time on this machine, one ngspice thread a run.

.. list-table::
   :header-rows: 1

   * - Run
     - Budget
     - Measured
     - Source
   * - ac, one corner
     - 20 s
     - 3.6 s
     - ``signoff sim signoff/knivel.toml ac --corner tt_027C_1v80 --samples 0``
   * - sp, one corner
     - 20 s
     - 4.6 s
     - the same for sp
   * - noise, one corner
     - 20 s
     - 4.6 s
     - the same for noise
   * - trim, one sample
     - 15 s
     - 3.8 s of CPU on average, 150 samples in 9.6 CPU minutes and 78 s on 8 cores
     - ``signoff sim signoff/knivel.toml trim``
   * - whole, one corner
     - 3 min
     - 2 min 45 s alone at tt
     - ``signoff sim signoff/knivel.toml whole --corner tt_027C_1v80 --samples 0``
   * - whole of CI on 8 cores
     - 30 min
     - 5 min 18 s, 27 CPU minutes
     - ``bash .ci/run`` in a clean clone with an empty HOME

The whole bench first took 3 min 6 s at tt, over its budget, once trtol was tightened. We shortened the supply ramp to 0.2 µs and read the settled window from 0.5 to 1.5 µs after DONE, which brought it to 2 min 45 s.
