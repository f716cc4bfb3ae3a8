Design review
=============

The plan was reviewed twice before the first cut. Reviewers who had no part in it worked concrete cases through it by hand calculation and reported each fault with its failing case. The tables below keep each finding, in our words, with the fix that we built and the run that covers it. Every figure comes from the schematic, in the run named beside it. "Sign-off run" means ``signoff run signoff/knivel.toml`` on the commit that carries this file.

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
     - M1, M2 and their replicas at L = 0.25 µm. M1 is 144 µm wide (36 µm²), M1r 18 µm (4.5 µm²), gm/Id about 7.8.
     - Row trim_error, 30 fixed-seed samples at each of the five corners at 1.62 V, sign-off run.
     - Met, −3.35% to +6.90% over 150 samples. The worst is at ss, −20 C, with 1.1% of margin.
   * - R2
     - A half-unit leg that is on during the search and off after it moves the error to −0.5 to −1.5 LSB, and nothing drives it.
     - high
     - HALF is off during the search and rises with DONE. bias_dac has a HALF input, knivel_sar a half output.
     - Logic bench (half rises on the same edge as done, never before), row logic_bench. The whole bench reads current and gain 1 µs after DONE.
     - Met, 0 failures.
   * - R3
     - With a pfet reference diode and VCAS at VDD the code sticks at 31 at ss, −20 C, 1.62 V, with the core 11 to 35% short.
     - high
     - nfet reference diode, 18 base units, unit current 1/7 of the reference, VCAS from a stacked diode pair below VDD.
     - Code printed by the trim, whole and search decks at every corner. Crossing runs outside CI.
     - Codes 7 to 25 at the five corners, 19 to 28 over the mismatch run at 1.62 V, none at 0 or 31. The crossing runs are not run yet and are listed.
   * - R4
     - A comparator that evaluates on the rising edge judges the previous code, and a target between codes 20 and 21 ends at 24.
     - high
     - The comparator evaluates on the falling edge, and its latch holds the decision until the next rising edge.
     - Logic bench with a comparator model that answers half a cycle late. Whole bench code against the search decks' code at every corner.
     - Met. The whole bench chose 12, 25, 21, 8 and 7 at tt, ss −20 C, ss 85 C, ff −20 C and ff 85 C, the same codes as the search decks.
   * - R5
     - A search that steps with alterparam and reset re-reads the kit six times a sample, and a changed draw would split the decisions and the final current between circuits.
     - high
     - B4 to B0 and HALF come from DC sources stepped with alter, with no reset.
     - The search prints Rrep at every step. Row trim_same_draw holds the change to 0.01% in every sample.
     - Met, 0% change in all 150 samples.
   * - R6
     - The Q-10 model of Ls keeps about 1 Ω at DC, and 4 mA lowers M1's Vgs against M1r's by about 3%.
     - medium
     - Ten 5.73/0.5 µm res_high_po segments in parallel (about 10 Ω, 8 times the DC resistance of Ls) in the replica source.
     - Row trim_error_nominal, trim bench at tt without mismatch, limit ±1.5%.
     - Met, −0.31%.
   * - R7
     - Kickback lands on REP behind 1 kΩ and 50 fF while VREF sits on a large MIM, and the 28 mV error always lowers the current.
     - high
     - Equal 2 pF MIMs (32 by 32 µm) from REP and VREF to VDD.
     - Row trim_error_nominal. Whole bench code against the search decks' code.
     - Met, −0.31% at tt, and the codes agree at every corner.
   * - R8
     - A 100 fF pad was left out of the match, and S11 reaches −7.4 dB at ss, 85 C.
     - medium
     - Every bench carries a 50 fF bare-pad estimate at RFIN. The match was sized with it (Ls 0.8 nH, Lg 12.9 nH).
     - Rows s11 and nf at every corner.
     - Met, S11 −20.2 dB or better and NF 2.67 dB or less.
   * - R9
     - At ff, 1.98 V the full code draws about 14 mA, and an untrimmed buffer tail swings from 0.5 to 1.6 mA.
     - medium
     - Coils and metal are sized for 15 mA, and the buffer tail copies the mirror diode from VBIAS.
     - Row idd at tt. A full-code run at ff, 1.98 V among the crossings.
     - idd met, 5.89 mA. The full-code run is not run yet and is listed.
   * - R10
     - With VCAS at VDD, M2r stays in saturation at ff, 85 C, 1.62 V by only 40 mV.
     - medium
     - VCAS comes from a stacked nfet diode pair fed with 8 units, and its feed saturates near VDD at 1.62 V, which leaves M2r more room.
     - Row trim_error at ff, 85 C with the supply at 1.62 V, which is this crossing.
     - Met, −2.93% to +4.53% over 30 samples.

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
     - Met, −1.70% to +1.30%.
   * - S2
     - Gain, S11 and NF can pass on schematics, while the specification asks for extracted transistors. 25 fF of layout at the gate would take S11 from −8 dB to about −5 dB.
     - high
     - When the core is drawn, the ac, sp and noise decks simulate its extracted netlist from the same build, and fail where it is missing.
     - Rows gain, s11 and nf after extraction.
     - Not built yet, listed. Today these rows hold the schematic only.
   * - S3
     - M1 and M1r are interleaved in one common-centroid array but belong to two blocks, so neither block's layout can match its own schematic.
     - medium
     - The drawn core is one layout cell with one parent schematic that holds lna_core, bias_dac and replica, and one analog configuration.
     - DRC, LVS and extraction of that cell.
     - Not built yet, listed.
   * - S4
     - The model row has only a maximum of 1 dB on gain_error_db, so a model that reads 6 dB low passes.
     - high
     - gain_error_db is the absolute difference between model and transistor gain, tested with the model both too high and too low.
     - Row model_gain.
     - Not built yet, listed.
