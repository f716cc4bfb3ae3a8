Knivel datasheet
================

Knivel is a 2.4 GHz low-noise amplifier for a wearable health-patch receiver on SKY130. An nfet cascode with inductive source degeneration and an inductor load runs about 4 mA, and a 1 mA source follower drives the mixer input. Two pins step the gain down by 6, 12 or 18 dB by steering the cascode's current, without moving the input match or the trimmed bias. At start-up a successive-approximation search trims the core's bias current against a 1:8 replica, so that the core runs at 8·Vref/Rrep and the input match and gain hold over process, supply and temperature.

Unless a table says otherwise, every figure comes from the sign-off run of ``signoff/knivel.toml`` in CI (``bash .ci/run``, which runs ``make check``) on a clean clone of commit fad01b9, with every bench in the package fixture and in gain mode 00. CI took 23 min 41 s on 8 cores and exited with code 0. That run simulates knivel_core from its extracted layout (capacitance only) and the comparator, the buffer and the synthesised logic from their schematics. signoff labels such a mixed run "on the schematic". Model figures come from the Verilog-A model that the same run fits at each corner, and they are marked as model figures. Figures from other runs name their run, and where such a run was made on the design before the bias reference, its table says so.

The two configurations end with these verdict lines in that run:

.. code-block:: text

   SIGNOFF OPEN knivel (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
   SIGNOFF PASS knivel_core: 6 passed; not applicable: lef, rebuilt, goals

No row that enters the verdict is missed outside ``signoff/pending``, and every stretch row is met. Four rows stay open in ``signoff/pending``, each after three recorded attempts:

- trim_error_3sigma, +5.14% at ss, −20 C against ±5% (Electrical characteristics).
- nf_01, nf_10 and nf_11, the noise figure of modes 01, 10 and 11, at ss, 85 C and ff, 85 C (Gain step).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Temperature
     - −20 to 85 C
   * - Reference
     - V(VDD) − V(VREF) = 0.500 V, through 1 kΩ on the board, present whenever the LNA runs
   * - Clock CLK
     - 10 MHz
   * - Source
     - 50 Ω on the board, through a 10 pF DC block and Lg of 10.7 nH with a Q of 30
   * - Package
     - VDD and VDDREP each through its own bond wire of 1 nH and 0.1 Ω from the board's supply, VSS through 0.1 nH of paddle downbonds to the board's ground
   * - Pad
     - 50 fF at RFIN on the die, returned to VSS
   * - Load on RFOUT
     - mixer input on the die, 200 fF in parallel with 1 kΩ at 2.44 GHz, returned to VSS
   * - Corners simulated
     - tt at 1.8 V and 27 C, ss with high R and C at 1.62 V and −20 C or 85 C, ff with low R and C at 1.98 V and −20 C or 85 C

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - VDDREP
     - supply
     - replica supply, tied to VDD on the board, so that a tester can read the replica current
   * - RFIN
     - input
     - RF input pad, after the off-chip Lg
   * - RFOUT
     - output
     - buffer output to the mixer input
   * - VREF
     - input
     - reference, 0.500 V below VDD, held for as long as the LNA runs, since the bias reference uses it after the search (Bias reference)
   * - CLK
     - input
     - 10 MHz clock
   * - GAIN1, GAIN0
     - input
     - gain step, 00 for full gain to 11 for −18 dB, decoded without a register and held at 00 until DONE
   * - RST_N
     - input
     - active low, asynchronous assertion, synchronised release, and calibration starts at the release. Release RST_N only once VDD lies within 1.62 to 1.98 V and VREF is present.
   * - DONE
     - output
     - high once the trim code is final
   * - TRIM4..TRIM0
     - output
     - trim code read-back

Start-up
--------

Release RST_N only once VDD lies within 1.62 to 1.98 V and VREF is present.

Calibration takes 32 clocks from the release of RST_N: 2 for the reset synchroniser, 25 for the gate bias to settle through Rbias and the board DC block, and one decision for each of the 5 bits. DONE and the half-unit leg of the DAC rise together, and the comparator clock stops. The gate of M1 then settles to its bias with a time constant of 0.55 µs, so the RF path reaches its settled current about 2 µs after DONE.

Electrical characteristics
--------------------------

Gain is the voltage at the mixer input over the available voltage of the 50 Ω source, half its EMF.

The mismatch rows use 30 fixed-seed samples at each corner with the supply at 1.62 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss −20 C
     - ss 85 C
     - ff −20 C
     - ff 85 C
   * - Gain at 2.44 GHz, ac bench (dB)
     - ≥ 10
     - 17.67
     - 17.71
     - 16.23
     - 17.30
     - 15.75
   * - S11, worst from 2.40 to 2.48 GHz (dB)
     - ≤ −7
     - −24.5
     - −23.8
     - −20.6
     - −22.6
     - −19.6
   * - NF at 2.44 GHz (dB)
     - ≤ 4.5
     - 2.16
     - 1.84
     - 3.11
     - 1.61
     - 2.75
   * - Stability mu, least from 0.1 to 20 GHz
     - ≥ 1
     - 1.34
     - 1.29
     - 1.25
     - 1.47
     - 1.41
   * - Stability mu with the downbonds at 0.2 nH
     - ≥ 1
     - 1.34
     - 1.29
     - 1.25
     - 1.47
     - 1.41
   * - Largest abs(S11) from 0.1 to 20 GHz with the downbonds at 0.2 nH
     - ≤ 1
     - 0.99979
     - 0.99983
     - 0.99979
     - 0.99978
     - 0.99973
   * - Trim error, least to greatest over the mismatch run (%)
     - ±8
     - −1.78 to 2.90
     - −2.63 to 2.86
     - −1.53 to 3.11
     - −2.53 to 2.12
     - −2.62 to 2.57
   * - Trim error, mean ± 3 sigma (%)
     - ±5
     - −3.37 to 4.32
     - −3.23 to **5.14**
     - −2.74 to 4.56
     - −4.10 to 3.26
     - −3.25 to 3.49
   * - Calibration clocks, whole circuit
     - ≤ 40
     - 32
     - 32
     - 32
     - 32
     - 32
   * - Gain of a 2.44 GHz tone, whole circuit (dB)
     - ≥ 10
     - 17.7
     - 17.3
     - 15.8
     - 17.5
     - 16.0
   * - Supply current, whole circuit (mA)
     - ≤ 12 at tt
     - 6.00
     - 5.41
     - 5.18
     - 7.03
     - 6.81
   * - Core current, whole circuit (mA)
     -
     - 4.00
     - 3.63
     - 3.47
     - 4.65
     - 4.50
   * - Trim code, whole circuit and search decks
     -
     - 14
     - 16
     - 14
     - 14
     - 14
   * - Settled core current against 8·Vref/Rrep, whole circuit (%)
     - ±8
     - −0.17
     - 0.57
     - 0.16
     - −1.30
     - −0.51

The trim error at tt without mismatch is −0.17%. S11 at tt, a stretch row at −10 dB, is −24.5 dB. Every figure above is taken in the package fixture. The two rows with the downbonds at 0.2 nH read mu at its least, which lies at 20 GHz at every corner, so they agree with the row above to the third decimal. The bold figure misses its row.

Trim error, mean ± 3 sigma
   The row's limit is ±5%, against ±8% before the bias reference. Its upper end misses at ss, −20 C (+5.14%), where the mean lies at +0.95% and the sigma at 1.39%. The row stands open in ``signoff/pending`` after three recorded attempts (design notes, Reference that holds after the trim, Trim spread against 5%). Every sample lies within −2.63% and +3.11%, inside the ±8% of the trim error row.

Whole circuit
   The whole bench is the only bench in which the bias reference starts from power-up in a transient. It calibrates in 32 clocks at every corner and chooses the search decks' code at each of them, and its settled core current lies within −1.30% and +0.57% of 8·Vref/Rrep (Bias reference, Start-up).

.. image:: gain.png

.. image:: s11.png

.. image:: nf.png

The three curves come from ``make datasheet`` on the design of commit fad01b9, which runs the curves bench after the trim search at each corner on the extracted core in the package. Its gain and noise figure at 2.44 GHz agree with the sign-off run to the printed digits. It reads S11 at the source port with the mixer load in place, so it can differ from the sp bench, whose second port loads RFOUT, by a few tenths of a dB. The shaded band is 2.40 to 2.48 GHz.

Gain step
---------

The cascode is a row of identical six-finger islands on M1's drain. Eight of them (M2) drain into the output tank and seven (M3) dump into VDD beside Lout. In every mode eight islands conduct, so M1's current, its drain voltage and the trim do not move, while the share of the signal current that reaches the tank falls with the mode. One M2 island is always on. The others reach the channel's cascode bias VCAS1 in groups of 1, 2 and 4 islands, each island through a 48/0.15 µm pfet with a 1 µm shunt nfet to VSS when off. The pfet measures 57 to 92 Ω at VCAS1's level over the five corners, in a scratch ``signoff sim`` run of the device alone on the kit's models. VCAS1 has its own feed and diode stack from the DAC's pfet gate and 8 pF of MIM, apart from the replica's VCAS.

.. list-table::
   :header-rows: 1

   * - GAIN1 GAIN0
     - M2 islands into the tank
     - M3 islands into VDD
     - Nominal step (dB)
     - Enables high
   * - 00
     - 8
     - 0
     - 0
     - THROUGH4, THROUGH2, THROUGH1
   * - 01
     - 4
     - 4
     - −6.02
     - THROUGH2, THROUGH1, DUMP4
   * - 10
     - 2
     - 6
     - −12.04
     - THROUGH1, DUMP4, DUMP2
   * - 11
     - 1
     - 7
     - −18.06
     - DUMP4, DUMP2, DUMP1

The decode is combinational. While DONE is low, through reset, the settle count and the search, it holds the enables at 00, so that no step can disturb a decision. The ac, sp and noise benches run the search once and then set each mode at the GAIN pins, through the synthesised decode. The step bench runs a transient without a tone after the search, steps the pins 00 to 11, 11 to 00 and 00 to 01, and reads the DC current in Lout, which the split of the islands sets.

.. list-table:: Every mode at every corner (sign-off run)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss −20 C
     - ss 85 C
     - ff −20 C
     - ff 85 C
   * - Gain step of 01 against 00 (dB)
     - 6.02 ± 1.0
     - 6.15
     - 6.11
     - 6.09
     - 6.15
     - 6.15
   * - Gain step of 10 against 00 (dB)
     - 12.04 ± 1.0
     - 12.12
     - 11.96
     - 11.97
     - 12.21
     - 12.24
   * - Gain step of 11 against 00 (dB)
     - 18.06 ± 1.5
     - 18.03
     - 17.65
     - 17.68
     - 18.29
     - 18.37
   * - Gain in 01, 10 and 11 (dB)
     -
     - 11.52, 5.55, −0.36
     - 11.61, 5.75, 0.07
     - 10.13, 4.26, −1.45
     - 11.14, 5.08, −0.99
     - 9.60, 3.51, −2.62
   * - S11 in 01, 10 and 11, worst from 2.40 to 2.48 GHz (dB)
     - ≤ −7
     - −24.8, −24.4, −24.2
     - −22.9, −22.6, −22.6
     - −20.6, −20.6, −20.6
     - −21.6, −21.4, −21.3
     - −20.3, −20.5, −20.5
   * - NF in 01 at 2.44 GHz (dB)
     - ≤ 6
     - 5.05
     - 4.43
     - **6.51**
     - 4.16
     - **6.16**
   * - NF in 10 at 2.44 GHz (dB)
     - ≤ 9
     - 8.77
     - 7.91
     - **10.62**
     - 7.64
     - **10.33**
   * - NF in 11 at 2.44 GHz (dB)
     - ≤ 14
     - 13.22
     - 12.08
     - **15.24**
     - 11.98
     - **15.20**
   * - mu, least from 0.1 to 20 GHz, every mode, downbonds at 0.1 and 0.2 nH
     - ≥ 1
     - 1.336
     - 1.289
     - 1.253
     - 1.474
     - 1.407
   * - Largest abs(S11) from 0.1 to 20 GHz, every mode, downbonds at 0.2 nH
     - ≤ 1
     - 0.99979
     - 0.99983
     - 0.99979
     - 0.99978
     - 0.99973
   * - Core current in 01, 10 and 11 against 00 (%)
     - ±1
     - 0.003
     - 0.003
     - 0.004
     - 0.004
     - 0.006
   * - Step time from the enable edge, 00 to 11, 11 to 00, 00 to 01 (ns)
     - ≤ 90
     - 5.2, 4.3, 2.5
     - 5.1, 4.1, 3.3
     - 6.0, 5.1, 2.8
     - 4.4, 3.1, 2.7
     - 14.6, 14.9, 2.8
   * - Decode delay in the step bench, pin to first enable (ns)
     -
     - 0.27
     - 0.50
     - 0.46
     - 0.21
     - 0.18
   * - DC current in Lout in 00, 01 and 11 (mA)
     -
     - 3.94, 1.97, 0.49
     - 3.59, 1.79, 0.45
     - 3.42, 1.71, 0.43
     - 4.57, 2.28, 0.57
     - 4.42, 2.21, 0.55

The bold noise figures miss their rows, at ss, 85 C and ff, 85 C in each of the three low modes. The three rows stand open in ``signoff/pending`` with these figures, after three recorded attempts on the buffer. In the low modes the tank, the buffer and the mixer keep their noise at RFOUT while the signal falls by the step, and the through islands' own noise reaches OUT nearly whole. The design notes (Gain step) give the three attempts and the analysis. mu in every mode agrees with mode 00 to the third decimal, because its least lies at 20 GHz.

The flow bounds the delay from a GAIN pin to an enable to 10 ns with ``set_max_delay`` and times it at 1.89 ns at the slow corner and 0.63 ns at the fast one, counted from the input of the SDC's driving cell (row gain_decode_delay). With the worst step time of 14.9 ns, at ff, 85 C, a step settles well inside 100 ns from the pins. At that corner the steps 00 to 11 and 11 to 00 take 14.6 and 14.9 ns in this run, against 4.0 and 3.1 ns before the bias reference, and the run does not show why. From those resistances and about 70 fF on an island's gate node (its gate and the switches' diffusions), an estimate puts the island gates' time constant under 0.01 ns through the series switch and about 0.1 ns through the shunt, against 8 ns allowed at ss, −20 C, 1.62 V.

What the step costs the high-gain path
   These figures were made on the design before the reference, recorded then. The islands and switches alone cost at most 0.1 dB. The same extracted core with the former buffer, in scratch copies of the ac and noise benches, gives 17.46, 17.79, 16.49, 16.96 and 15.65 dB of gain and 2.38, 2.04, 3.26, 1.85 and 3.04 dB of noise figure at the five corners, against 17.4, 17.7, 16.5, 16.9 and 15.6 dB and 2.35, 2.00, 3.17, 1.84 and 3.02 dB in the package's sign-off run. The buffer's new tail filter and wider follower, made for the low modes, then raise the gain by up to 0.63 dB and lower the noise figure by up to 0.44 dB in mode 00, both at ff, 85 C (sign-off run of commit 12b2117), which lowers the input compression point in high gain by 0.66 dB (Linearity).

Tone envelope through a step
   This record was made on the design before the reference, recorded then. ``make envelope`` drives a −30 dBm tone at tt on the extracted core and steps the pins 00 to 11 at 150 ns and back at 350 ns. The gain over blocks of two periods of the tone comes within 0.5 dB of its final value 3.18 ns after the pin edge down to mode 11 (−0.22 dB) and 1.54 ns after the edge back to mode 00 (17.79 dB).

Trimmed and untrimmed current
-----------------------------

The untrimmed bench holds code 15, the code that the search on the extracted core picks at tt and 1.62 V without mismatch, and reads the core current over the same 30 samples as the trim bench. Both come from the sign-off run at 1.62 V. The codes over the mismatch run come from the trim bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trimmed mean, sigma (%)
     - Trimmed least to greatest (%)
     - Untrimmed mean, sigma (%)
     - Untrimmed least to greatest (%)
     - Trimmed core current (mA)
     - Untrimmed core current (mA)
     - Codes over the mismatch run
   * - tt
     - 0.47, 1.28
     - −1.78 to 2.90
     - 0.61, 2.83
     - −4.35 to 5.50
     - 3.87 to 4.21
     - 3.86 to 4.19
     - 10 to 20
   * - ss −20 C
     - 0.95, 1.39
     - −2.63 to 2.86
     - 0.24, 3.18
     - −5.15 to 5.87
     - 3.50 to 3.80
     - 3.45 to 3.79
     - 10 to 21
   * - ss 85 C
     - 0.91, 1.22
     - −1.53 to 3.11
     - 2.23, 2.76
     - −2.77 to 6.93
     - 3.36 to 3.64
     - 3.40 to 3.67
     - 9 to 19
   * - ff −20 C
     - −0.42, 1.23
     - −2.53 to 2.12
     - −1.43, 2.86
     - −6.38 to 3.53
     - 4.52 to 4.92
     - 4.45 to 4.84
     - 11 to 21
   * - ff 85 C
     - 0.12, 1.12
     - −2.62 to 2.57
     - −0.65, 2.43
     - −5.21 to 3.37
     - 4.36 to 4.73
     - 4.33 to 4.64
     - 11 to 21

The untrimmed stretch row at ±8% is met in all 150 samples, from −6.38% to +6.93%, with its mean at −1.43% to +2.23%. The reference removed the corner spread that the code absorbed before, and the sigma of 2.43 to 3.18% that remains is the spread that the trim removes. Before the bias reference the row was missed in 7 of 150, from −12.37% to +6.59%. The trim's sigma is 1.12 to 1.39%, against 1.45 to 1.63% in the run before the reference. The trimmed mean lies between −0.42% and +0.95%.

.. image:: trim.png

The histogram is drawn by ``make datasheet`` from the values of the last sign-off run in ``build/signoff/knivel``, the 150 samples of each row over the five corners, here the CI run on fad01b9. Its dashed lines mark ±8%, the limit of the trim error and the untrimmed rows. Its dotted lines mark ±5%, the limit of row trim_error_3sigma, which judges each corner's mean ± 3 sigma and not single samples. The red histogram shows the untrimmed bench at code 15.

Bias reference
--------------

The DAC's unit current comes from a reference inside the drawn core. Rref, 24 segments of res_high_po_1p41 in series (24 kΩ, each segment the same as one of Rrep), runs from VDD to the node FORCE. A two-stage OTA holds FORCE at VREF through the nfet MREG. MCOPY, equal to MREG and on the same gate, feeds the DAC's pfet diode PGATE. The unit current is therefore (VDD − VREF)/Rref = 0.5 V/Rref, and the trimmed current holds when the supply and the temperature move after the search.

.. list-table:: Devices of the reference (schematic)
   :header-rows: 1

   * - Device
     - Type
     - W/L (µm), fingers
     - Role
   * - MINREF, MINSENSE
     - nfet_01v8
     - 1/4, 2
     - input pair at VREF and at the sense input, in strong inversion
   * - MLOAD, MLOADOUT
     - pfet_01v8_lvt
     - 2/1, 2
     - mirror of the first stage
   * - MTAIL
     - nfet_01v8
     - 4/2, 4
     - tail of the pair, four bias units
   * - MDRIVE
     - pfet_01v8_lvt
     - 32/1, 32
     - common-source second stage, at the mirror's current density
   * - MSINK
     - nfet_01v8
     - 32/2, 32
     - sink of the second stage, 32 bias units
   * - MREG, MCOPY
     - nfet_01v8
     - 20/2, 2
     - regulator on FORCE and its copy into PGATE
   * - MBIASFEED, MBIAS
     - pfet_01v8, nfet_01v8
     - 0.42/20, 1 and 1/2, 1
     - bias unit of the tail and the sink, fed by a long pfet with its gate at VSS, apart from the loop
   * - Miller MIM
     - cap_mim_m3_1
     - 28 by 28 µm, about 1.57 pF
     - compensation from DRIVE, outside the drawn core
   * - Zero resistor
     - res_high_po_0p35
     - L = 8, 9 kΩ
     - in series with the Miller MIM, outside the drawn core

The Miller MIM and its zero resistor sit in the hand-written analog level beside the other MIMs, so every bench simulates them as kit devices without layout parasitics. The pair in strong inversion lets the four tail units slew the Miller MIM at power-up while the first stage's gm stays low, and the sink of 32 units, eight times the tail, keeps the second stage's gm far above the pair's, so that the Miller zero stays clear of the loop's crossover.

- The DAC's unit is one 1 µm finger. The diode PGATE has 7 fingers, the base current 53 units, the legs 1, 2, 4, 8 and 16 fingers and the half leg 0.5 µm, so one code step is one unit, about 1.4% of the core current at code 16. The base centres the extracted codes near 15.
- The lower diodes of the VCAS stacks are low-threshold nfets, which keep VCAS clear of VDD at 1.62 V.
- VREF must stay present for as long as the LNA runs, not only during the search. Its loads are the OTA's gate and the comparator's input, so it carries no DC current.

Drift with the code kept
~~~~~~~~~~~~~~~~~~~~~~~~

The drift bench runs one trim search at the corner's supply and temperature, then keeps the code. It moves the supply to 1.62 and 1.98 V and reads the core current against its value at the trim. It then moves the temperature to −20 and 85 C at the corner's supply and reads the core current against 8·Vref/Rrep at that temperature.

.. list-table:: Trimmed current with the code kept (drift bench, sign-off run, extracted core)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss −20 C
     - ss 85 C
     - ff −20 C
     - ff 85 C
   * - Code at the trim
     -
     - 14
     - 16
     - 14
     - 14
     - 14
   * - Core current at the trim (mA)
     -
     - 4.00
     - 3.63
     - 3.47
     - 4.65
     - 4.50
   * - Core current against 8·Vref/Rrep at the trim (%)
     -
     - −0.17
     - 0.55
     - 0.11
     - −1.29
     - −0.51
   * - FORCE − VREF at the trim (mV)
     -
     - −0.21
     - −0.01
     - −0.17
     - −0.27
     - −0.91
   * - Supply drift, supply moved to 1.62 V (%)
     - ±3
     - −1.36
     - 0.00
     - 0.00
     - −2.29
     - −2.05
   * - Supply drift, supply moved to 1.98 V (%)
     - ±3
     - 0.75
     - 2.57
     - 2.00
     - 0.00
     - 0.00
   * - Temperature drift, moved to −20 C (%)
     - ±3
     - −1.14
     - 0.55
     - −2.04
     - −1.29
     - −1.29
   * - Temperature drift, moved to 85 C (%)
     - ±3
     - 0.25
     - 2.72
     - 0.11
     - −0.51
     - −0.51

Every drift row is met. The largest supply drift is +2.57% at ss, −20 C when the supply rises to 1.98 V, and the largest temperature drift +2.72% at the same corner moved to 85 C. At a corner's own supply the supply drift is zero by its definition, and at its own temperature the temperature drift equals the trim error. The two ff corners hold the same code at the same supply, so their runs at −20 and 85 C are the same circuit and read the same. Before the bias reference the same move of the supply moved the core current by up to +45.9% (design review, Fifth review, D7).

Reference loop
~~~~~~~~~~~~~~

The loop bench injects a voltage at a 0 V source between FORCE and the OTA's sense input, then a current into the sense input, and combines the two runs by Middlebrook's method. It runs at the corner's supply and at 1.62 and 1.98 V, and prints a line for each supply in its log with the DC gain, read at 1 kHz, the unity-gain frequency and the phase margin. Row reference_phase_margin takes the least of them.

.. list-table:: Reference loop gain (loop bench, sign-off run, extracted core)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss −20 C
     - ss 85 C
     - ff −20 C
     - ff 85 C
   * - Phase margin, least over the supplies (°)
     - ≥ 60
     - 72.2
     - 75.6
     - 74.1
     - 69.0
     - 70.6
   * - Phase margin at 1.62, 1.80 and 1.98 V (°)
     -
     - 72.2, 79.4, 86.0
     - 75.6, —, 94.0
     - 74.1, —, 85.7
     - 69.0, —, 84.1
     - 70.6, —, 80.2
   * - Unity-gain frequency at 1.62, 1.80 and 1.98 V (MHz)
     -
     - 4.88, 6.42, 8.05
     - 4.86, —, 9.07
     - 3.28, —, 5.09
     - 6.96, —, 12.38
     - 4.87, —, 7.33
   * - DC gain, read at 1 kHz, at 1.62, 1.80 and 1.98 V (dB)
     -
     - 73.2, 74.8, 75.7
     - 73.4, —, 76.7
     - 70.0, —, 72.7
     - 75.9, —, 78.1
     - 70.5, —, 71.4

Every corner meets 60°, and the least margin is 69.0° at ff, −20 C, 1.62 V. At every corner the margin is least at 1.62 V. The unity-gain frequency lies between 3.28 MHz (ss, 85 C, 1.62 V) and 12.38 MHz (ff, −20 C, 1.98 V), and the DC gain between 70.0 and 78.1 dB.

Codes
~~~~~

.. list-table:: Trim codes (sign-off run, extracted core)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss −20 C
     - ss 85 C
     - ff −20 C
     - ff 85 C
   * - Search decks and drift bench, corner's supply, no mismatch
     -
     - 14
     - 16
     - 14
     - 14
     - 14
   * - Whole circuit, corner's supply, no mismatch
     -
     - 14
     - 16
     - 14
     - 14
     - 14
   * - Trim bench, 30 samples at 1.62 V, least to greatest
     - 2 to 29
     - 10 to 20
     - 10 to 21
     - 9 to 19
     - 11 to 21
     - 11 to 21
   * - Trim bench, 30 samples at 1.62 V, mean and sigma
     -
     - 15.1, 2.29
     - 15.7, 2.42
     - 14.2, 2.21
     - 16.0, 2.30
     - 15.8, 2.22

Rows trim_code and trim_code_sigma run at every corner. Every sample's code lies within 9 and 21, inside the window of 2 to 29, which leaves 9 codes below the lowest and 10 above the highest. The code's sigma is 2.21 to 2.42 codes, about 3.1 to 3.4% of the current. The whole circuit chooses the search decks' code at every corner.

Cost and gain for the RF rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We compare mode 00 of this run with the sign-off run of commit 12b2117, the run before the bias reference.

.. list-table:: Mode 00 against the run before the reference (ac and noise benches)
   :header-rows: 1

   * - Figure
     - tt
     - ss −20 C
     - ss 85 C
     - ff −20 C
     - ff 85 C
   * - Gain at 2.44 GHz (dB)
     - 17.67
     - 17.71
     - 16.23
     - 17.30
     - 15.75
   * - Change of gain (dB)
     - −0.14
     - −0.04
     - −0.18
     - −0.16
     - −0.48
   * - NF at 2.44 GHz (dB)
     - 2.16
     - 1.84
     - 3.11
     - 1.61
     - 2.75
   * - Change of NF (dB)
     - 0.04
     - 0.01
     - 0.07
     - 0.04
     - 0.17

- The gain falls by 0.04 to 0.48 dB and the noise figure rises by 0.01 to 0.17 dB, most at ff, 85 C. Every corner keeps 5.75 dB of margin on gain and 1.39 dB on noise figure.
- The worst S11 moves from −20.8 dB at ff, −20 C to −19.6 dB at ff, 85 C.
- The least mu stays at 1.25 (ss, 85 C).
- The supply current of the whole bench at tt reads 6.00 mA against 5.98 mA. The model bench reads 5.99 mA against 6.03 mA.
- The input compression point was not rerun on this design. Its record (Linearity) comes from the design before the reference.

Start-up
~~~~~~~~

At power-up the OTA's output sits high, and MREG and MCOPY carry several times their current until the first stage has slewed the Miller MIM down. The reference settles before the search's first decision, 27 clocks after the release of RST_N.

The whole bench checks the start-up at every corner in the sign-off run, on the extracted core. It ramps the supply, releases RST_N and calibrates in 32 clocks, with DONE at 3.45 µs. It chooses the search decks' code at all five corners, and its settled core current lies within −1.30% and +0.57% of 8·Vref/Rrep (Electrical characteristics).

Records
~~~~~~~

Three make targets outside CI record the reference on this design.

- ``make reference-op`` runs the operating point of the reference on the schematic at the five corners, each at the corner's supply and at 1.62 and 1.98 V, since the device parameters that it reads exist only in the schematic netlist. It prints FORCE − VREF, the currents of MREG and MCOPY and every device's Vds − Vdsat into ``build/reference_op.md``.
- ``make supply-step`` runs one trim search at tt on the extracted core, then ramps the supply, VREF and every logic-high source from 1.80 to 1.90 V between 1 and 2 µs with the code kept, and reads the core current and the gain at 2.44 GHz.
- ``make code-crossings`` runs the trim bench's mismatch run, 30 samples, on the extracted core at the crossings of highest and lowest code, ss, −20 C with low R and C at 1.62 V and ff, 85 C with high R and C at 1.98 V.

.. list-table:: Operating point of the reference (``make reference-op``, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss −20 C
     - ss 85 C
     - ff −20 C
     - ff 85 C
   * - FORCE − VREF at the corner's supply, 1.62 and 1.98 V (mV)
     - −0.21, −0.12, −0.32
     - −0.06, −0.06, −0.25
     - −0.23, −0.23, −0.47
     - −0.22, −0.04, −0.22
     - −0.79, −0.44, −0.79
   * - Current in Rref at the corner's supply, within 0.01 µA at 1.62 and 1.98 V (µA)
     - 20.85
     - 18.81
     - 18.03
     - 24.53
     - 23.54
   * - Rref, (VDD − FORCE) over the current of MREG (kΩ)
     - 23.97
     - 26.57
     - 27.72
     - 20.37
     - 21.25
   * - Current of MCOPY at the corner's supply, 1.62 and 1.98 V (µA)
     - 19.79, 19.69, 19.85
     - 17.51, 17.51, 17.68
     - 17.23, 17.23, 17.33
     - 23.14, 22.91, 23.14
     - 22.67, 22.52, 22.67
   * - Least Vds − Vdsat at the corner's supply (mV)
     - 355, MTAIL
     - 234, MTAIL
     - 252, MTAIL
     - 391, MLOADOUT
     - 167, MLOADOUT
   * - Least Vds − Vdsat at 1.62 V (mV)
     - 256, MTAIL
     - 234, MTAIL
     - 252, MTAIL
     - 224, MCOPY
     - 150, MLOADOUT
   * - Least Vds − Vdsat at 1.98 V (mV)
     - 379, MLOADOUT
     - 432, MTAIL
     - 343, MLOADOUT
     - 391, MLOADOUT
     - 167, MLOADOUT

FORCE sits within 0.8 mV of VREF at every corner and supply end. Every device of the reference keeps at least 150 mV of Vds − Vdsat (MLOADOUT at ff, 85 C, 1.62 V). MCOPY carries 93 to 96% of the current in Rref, and the trim takes up the difference.

.. list-table:: Supply step from 1.80 to 1.90 V in 1 µs at tt (``make supply-step``, extracted core)
   :header-rows: 1

   * - Figure
     - Value
   * - Code, from one trim search before the step
     - 14
   * - Core current before the step (mA)
     - 3.998
   * - Core current, greatest from 1 to 4 µs, against before (%)
     - 2.34
   * - Core current, least from 1 to 4 µs, against before (%)
     - 0.00
   * - Core current, mean from 4.5 to 5 µs, against before (%)
     - 0.46
   * - Core current in the operating point at 1.90 V (mA)
     - 4.016
   * - Gain at 2.44 GHz before and after (dB)
     - 17.67, 17.74

The core current rises by up to 2.34% while the supply moves, against 6.1% on commit 74aa733 before the start-up fix (design notes, Reference that holds after the trim, Supply step). From 4.5 to 5 µs it lies 0.46% above its value before the step, close to the operating point at 1.90 V (+0.45%). The gain moves by 0.06 dB.

.. list-table:: Trim bench's mismatch run at the crossings of highest and lowest code (``make code-crossings``, extracted core)
   :header-rows: 1

   * - Crossing
     - Code and trim error without mismatch (%)
     - Codes over 30 samples
     - Code sigma
     - Trim error, least to greatest (%)
     - Mean ± 3 sigma (%)
   * - ss, −20 C, 1.62 V, low R and C (highest code)
     - 16, −1.18
     - 11 to 21
     - 2.33
     - −2.88 to 1.92
     - −4.14 to 3.23
   * - ff, 85 C, 1.98 V, high R and C (lowest code)
     - 14, 1.16
     - 8 to 18
     - 2.34
     - −1.62 to 3.13
     - −2.58 to 4.56

At both crossings every sample's code lies within 2 to 29 and the mean ± 3 sigma within ±5%. The lowest code over the two runs is 8 and the highest 21.

Linearity
---------

The iip3 target runs two tones of equal power at 2.440 and 2.445 GHz at tt on the extracted core in the package fixture, in each gain mode, at three powers, and extrapolates the intercept from each tone and its own third-order product (``make iip3``, 43 to 46 minutes a mode with the four modes and other runs at once). The powers are −40, −35 and −30 dBm a tone in mode 00 and lie higher by the nominal step in the other modes. The comparator clock is held low during the tones, as the logic holds it after DONE. These records were made on the design before the reference, recorded then.

.. list-table:: IIP3 in each mode (``make iip3``)
   :header-rows: 1

   * - Mode
     - Powers a tone (dBm)
     - Upper product at each power (dBc)
     - Slopes, fundamental and upper product
     - IIP3, upper and lower (dBm)
   * - 00
     - −40.0, −35.0, −30.0
     - −67.63, −57.43, −46.81
     - 0.99, 3.07
     - −6.36, −6.25
   * - 01
     - −34.0, −29.0, −24.0
     - −62.94, −52.77, −42.29
     - 0.98, 3.05
     - −2.65, −2.53
   * - 10
     - −28.0, −23.0, −18.0
     - −54.08, −43.66, −33.40
     - 0.95, 3.02
     - −1.10, −1.02
   * - 11
     - −21.9, −16.9, −11.9
     - −42.72, −32.75, −24.09
     - 0.86, 2.72
     - −0.35, −0.26

The figure is the upper product's intercept with the slopes held at 1 and 3. In mode 00 it is −6.36 dBm against the stretch target of −10 dBm, where the package's run gave −5.58 dBm, because the gain rose with the wider follower. In mode 11 the top power lies within 2 dB of the compression point, so the slopes fall to 0.86 and 2.72 and that intercept is only an estimate. The intercept rises by 3.7, 5.3 and 6.0 dB in modes 01, 10 and 11, much less than the step, because the third-order products that arise ahead of the steering do not fall with it.

The model's IIP3 comes from its third-order transconductance alone. On the design before the reference it was −1.98 dBm at tt in mode 00, 4.4 dB above the transistors. The model carries only the curvature of M1 from a DC sweep of its gate. We did not separate the rest of the difference between the cascode, the follower and effects that a DC sweep cannot show. Linearity records made with the model were therefore optimistic by about 4.4 dB at tt. In this run the model gives −3.71 dBm at tt in mode 00 (Model). The transistors' IIP3 has not been rerun on this design, so the offset between the two is not known for it.

The p1db target drives one tone at 2.44 GHz at tt on the extracted core in the package fixture, in each gain mode, at 13 powers, with the comparator clock held low (``make p1db``, 29 minutes a mode with the four modes and other runs at once). The powers run from −40 to −8 dBm in mode 00 and lie higher by the nominal step in the other modes, so that each mode sweeps the same stretch of output. Each power runs a 75 ns transient at a maximum step of 5 ps, and the gain from the source EMF to RFOUT is read on the last 25 ns, 61 periods of the tone. The input 1 dB compression point is the power at which the gain falls 1 dB below its value at the lowest power, interpolated linearly in dB between the two powers around it. These records were made on the design before the reference, recorded then.

.. list-table:: Input compression point in each mode (``make p1db``)
   :header-rows: 1

   * - Mode
     - Powers (dBm)
     - Gain at the lowest power (dB)
     - Input 1 dB compression point (dBm)
     - Gain change near −10 dBm (dB)
   * - 00
     - −40.0 to −8.0
     - 17.84
     - −16.62
     - −4.52 at −10.0 dBm
   * - 01
     - −34.0 to −2.0
     - 11.70
     - −12.29
     - −1.74 at −10.0 dBm
   * - 10
     - −28.0 to 4.0
     - 5.73
     - −10.52
     - −1.11 at −10.0 dBm
   * - 11
     - −21.9 to 10.1
     - −0.19
     - −10.29
     - −0.58 at −11.9 dBm

In mode 00 the buffer sets the compression point. Its 1 mA tail must swing the mixer's 200 fF, and the higher gain of the wider follower moves the point from the −15.96 dBm of the package's run to −16.62 dBm. In the low modes M1 itself compresses near −10 dBm, since the match raises the gate swing by its Q, so the step lifts the point by about 6 dB and no further. The gain of mode 00 reads 17.84 dB here against 17.81 dB in the ac bench of the same design (sign-off run of commit 12b2117), because this bench reads RFOUT against the board's ground. The powers read up to 0.014 dB from their settings, because the record is interpolated linearly onto its 10 ps grid. The gain takes the same loss at the source and at the output, so it does not move.

We checked the window at −8 dBm, on the bench with the ideal supply before the package, with a 100 ns transient that keeps the whole record. A large tone lifts the DC level of RFOUT by about 0.19 V, which the mixer model's 1 kΩ and 10 pF follow with a time constant of about 12 ns.

- The gain read after 50 ns lies 0.007 dB above the gain read after 75 ns.
- The gain read after 25 ns still lies 0.055 dB above it, which is why the bench waits 50 ns.
- A maximum step of 2.5 ps moves the gain read after 50 ns by 0.0004 dB.

We did not repeat this check in the low modes, where the powers reach +10 dBm at RFIN.

Model
-----

``model/knivel.va`` is the calibrated LNA at one corner as a continuous-time two-port, compiled by OpenVAF. Its instance parameter ``mode`` (0 to 3 for GAIN1 GAIN0 of 00 to 11) selects the parameters of one gain mode, and one model card holds all four. Its input is a series rin, lin and cin from RFIN to VSS. The voltage across cin drives a current share·(gm·v + a3·v³) into a parallel tank of rt, lt and ct, and RFOUT follows the tank with gain af. gm, a3, lt and af are shared by the modes, and share is 1 in mode 00. An input noise voltage en in series and a noise current in in shunt sit at RFIN, with their correlation given by its magnitude and its phase at 2.44 GHz. Both are driven from one internal unit noise source, and the part of in that is not correlated from a second one. The model draws idd from VDD.

The model bench fits every parameter at each corner from extracted-core runs at that corner: one trim search, then in each mode an .ac sweep from 1.5 to 3.5 GHz and .noise at 2.40, 2.44 and 2.48 GHz from four source impedances (the nominal source, the board's Lg at 0.75 and 1.25 times its value, and the source resistance doubled), and the supply current and a ±60 mV sweep of the core's gate at the trimmed code. rin is the band mean of Re(Zin), cin is fitted to Im(Zin) over the band, and lin is bounded at zero. The tank is fitted to the magnitude of the transimpedance over 1.5 to 3.5 GHz, and a stepped mode's share comes from its tank against mode 00's, since the coil is the same in every mode. No point is met exactly, so the gain at 2.44 GHz is a residual of the fit. en, in and the correlation are fitted to the noise figure at every source and frequency by weighted least squares, and must stay physical (non-negative powers and a correlation of at most 1). The least squares and the complex arithmetic come from tcllib.

.. list-table:: Agreement, model against transistors (modes 00, 01, 10, 11 in each cell)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss −20 C
     - ss 85 C
     - ff −20 C
     - ff 85 C
   * - Gain error at 2.44 GHz (dB)
     - ≤ 1
     - 0.079, 0.108, 0.078, 0.138
     - 0.129, 0.291, 0.525, 0.615
     - 0.116, 0.299, 0.582, 0.745
     - 0.057, 0.142, 0.307, 0.254
     - 0.054, 0.131, 0.276, 0.132
   * - Model gain at 2.44 GHz (dB)
     - ≥ 10 in 00
     - 17.78, 11.67, 5.68, −0.41
     - 17.85, 11.90, 6.26, 0.65
     - 16.35, 10.44, 4.83, −0.74
     - 17.28, 11.06, 4.88, −1.08
     - 15.75, 9.54, 3.37, −2.51
   * - Worst gain error from 2.40 to 2.48 GHz (dB)
     - 
     - 0.13, 0.21, 0.27, 0.30
     - 0.13, 0.31, 0.60, 0.83
     - 0.12, 0.30, 0.63, 0.92
     - 0.09, 0.20, 0.38, 0.27
     - 0.09, 0.20, 0.35, 0.16
   * - Worst gain error from 1.5 to 3.5 GHz (dB)
     - 
     - 0.40, 0.83, 1.12, 1.47
     - 0.27, 0.72, 1.26, 1.47
     - 0.32, 0.78, 1.30, 1.59
     - 0.39, 0.80, 0.90, 2.34
     - 0.45, 0.94, 1.00, 2.41
   * - Model S11, worst from 2.40 to 2.48 GHz (dB)
     - 
     - −21.8, −23.1, −23.6, −23.8
     - −24.2, −25.0, −24.4, −24.2
     - −18.9, −19.4, −19.5, −19.6
     - −24.2, −22.8, −22.4, −22.3
     - −18.2, −19.0, −19.3, −19.4
   * - Model NF at 2.44 GHz (dB)
     - 
     - 2.15, 5.02, 8.73, 13.16
     - 1.83, 4.42, 7.90, 12.10
     - 3.10, 6.48, 10.76, 15.41
     - 1.60, 4.13, 7.57, 11.85
     - 2.74, 6.12, 10.23, 15.01
   * - Worst noise figure error over the sources (dB)
     - 
     - 0.10, 0.11, 0.09, 0.03
     - 0.20, 0.24, 0.26, 0.25
     - 0.25, 0.28, 0.41, 0.39
     - 0.03, 0.04, 0.06, 0.16
     - 0.03, 0.05, 0.11, 0.22
   * - Model IIP3, mode 00 (dBm)
     - 
     - −3.71
     - −3.12
     - −5.36
     - −2.90
     - −6.31

The model holds its gain within 0.74 dB of the transistors in every mode at every corner (rows model_gain, model_gain_01, model_gain_10 and model_gain_11), and its noise figure within 0.41 dB at every source. Away from 2.44 GHz the low modes are not a pure parallel tank, so the error over 1.5 to 3.5 GHz grows to 2.41 dB in mode 11. The model's IIP3 comes from its third-order transconductance alone and is −3.71 dBm at tt in mode 00. The transistors' −6.36 dBm (Linearity) was recorded on the design before the reference, so the two are not compared here. a3 lies at −77.9 to −124.5 mA/V³, against −53.7 to −69.8 mA/V³ in the run before the reference, and the model's IIP3 falls with it.

.. list-table:: Model parameters shared by the modes
   :header-rows: 1

   * - Parameter
     - tt
     - ss −20 C
     - ss 85 C
     - ff −20 C
     - ff 85 C
   * - gm (mS)
     - 25.4
     - 26.8
     - 20.7
     - 31.0
     - 23.3
   * - a3 (mA/V³)
     - −80.6
     - −77.9
     - −89.0
     - −88.6
     - −124.5
   * - af
     - 0.799
     - 0.790
     - 0.770
     - 0.824
     - 0.798
   * - lt (nH)
     - 1.803
     - 1.802
     - 1.848
     - 1.724
     - 1.778
   * - idd (mA)
     - 5.99
     - 5.41
     - 5.20
     - 7.03
     - 6.94

.. list-table:: Model parameters of each mode (00, 01, 10, 11 in each cell)
   :header-rows: 1

   * - Parameter
     - tt
     - ss −20 C
     - ss 85 C
     - ff −20 C
     - ff 85 C
   * - rin (Ω)
     - 54.9, 55.3, 55.5, 55.6
     - 58.9, 58.7, 58.7, 58.7
     - 49.3, 49.1, 49.0, 49.0
     - 61.9, 62.8, 63.2, 63.3
     - 49.8, 50.6, 50.9, 51.0
   * - lin (nH)
     - 0.03, 0.00, 0.00, 0.00
     - 0.00, 0.00, 0.00, 0.00
     - 0.00, 0.00, 0.00, 0.00
     - 0.00, 0.00, 0.00, 0.00
     - 0.19, 0.00, 0.00, 0.00
   * - cin (fF)
     - 370, 368, 367, 367
     - 367, 364, 363, 363
     - 372, 370, 369, 369
     - 365, 363, 362, 362
     - 370, 374, 374, 374
   * - rt (Ω)
     - 122.1, 124.5, 130.4, 125.2
     - 124.3, 125.3, 129.6, 128.5
     - 132.1, 133.8, 139.2, 138.3
     - 109.4, 113.1, 120.2, 108.4
     - 116.6, 120.6, 127.7, 111.3
   * - ct (pF)
     - 2.265, 2.245, 2.200, 2.141
     - 2.521, 2.498, 2.446, 2.371
     - 2.473, 2.450, 2.403, 2.332
     - 2.108, 2.092, 2.050, 2.001
     - 2.051, 2.035, 1.996, 1.955
   * - share
     - 1, 0.486, 0.237, 0.125
     - 1, 0.488, 0.240, 0.123
     - 1, 0.487, 0.237, 0.121
     - 1, 0.482, 0.234, 0.129
     - 1, 0.491, 0.239, 0.135
   * - en (nV/√Hz)
     - 1.29, 2.30, 3.93, 6.91
     - 1.16, 2.06, 3.51, 6.09
     - 1.71, 3.02, 4.79, 8.61
     - 1.03, 1.88, 3.21, 5.62
     - 1.51, 2.74, 4.80, 8.69
   * - in (pA/√Hz)
     - 7.15, 12.38, 21.00, 36.73
     - 6.40, 11.02, 18.62, 32.14
     - 9.40, 16.47, 25.83, 46.30
     - 5.74, 9.96, 16.75, 29.04
     - 8.46, 15.05, 26.13, 47.05
   * - correlation
     - 0.975, 0.990, 0.996, 0.999
     - 0.977, 0.990, 0.996, 0.998
     - 0.985, 0.996, 1.000, 1.000
     - 0.967, 0.985, 0.994, 0.999
     - 0.975, 0.990, 0.996, 0.998
   * - correlation phase (°)
     - 82.1, 76.0, 74.0, 73.2
     - 81.8, 75.8, 73.9, 73.2
     - 81.4, 77.1, 71.2, 71.2
     - 82.4, 74.5, 72.0, 70.7
     - 81.9, 76.3, 74.5, 73.8

en and in are both above zero in every mode at every corner, which the single source impedance of the earlier fit could not show. The correlation lies between 0.97 and 1 and rises in the low modes, where one noise source (the buffer and the tank) dominates, and at ss, 85 C in modes 10 and 11 it sits at its bound of 1. The model bench also writes each corner's model card to ``params.txt`` in its run folder.

Calibration logic
-----------------

The search logic with the gain decode runs through the kit's stock OpenROAD flow for sky130_fd_sc_hd with a 100 ns clock and a 5% derate on cells and nets (``make flow``, or the flow bench of the sign-off run). The routed design is timed at each corner on its own with the flow's nominal parasitics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - Detailed-route violations
     - 0
     - 0
   * - Worst setup slack, slow and fast corners (ns)
     - ≥ 0
     - 0.00
   * - Time borrowed by the clock gate's enable latch, largest at slow and fast (ns)
     - —
     - 1.37
   * - Borrowing window left to the latch, least at slow and fast (ns)
     - —
     - 48.98
   * - Worst setup slack of the flip-flop paths, slow and fast corners (ns)
     - —
     - 8.89
   * - Worst hold slack, slow and fast corners (ns)
     - ≥ 0
     - 0.21
   * - Largest delay from a GAIN pin to an enable, slow and fast corners (ns)
     - ≤ 10
     - 1.89
   * - Failed checks of the logic bench
     - 0
     - 0
   * - Unknown outputs after reset
     - 0
     - 0

The slow corner is the kit's ss_n40C_1v60 Liberty and the fast one ff_n40C_1v95. The kit has no view at 1.62 or 1.98 V, so these are the nearest. The setup slack of 0.00 ns is the path into the enable latch of the comparator clock gate, and OpenSTA gives a borrowing path zero slack. The three rows below it are printed by the flow bench and have no limit. The window left is OpenSTA's max time borrow less the time borrowed, and the flip-flop paths are every path but the latch's and the gain decode's. The SDC drives the GAIN pins from an inv_1 with a 1 ns input edge and bounds the delay from them to the six enables at 10 ns. The worst path runs from gain[1] to dump_enable[0], 1.89 ns at the slow corner and 0.63 ns at the fast one, counted from the input of that driving cell.

.. list-table:: Latch and flip-flop paths at each corner (flow bench of the sign-off run)
   :header-rows: 1

   * - Corner
     - Time borrowed (ns)
     - Max time borrow (ns)
     - Window left (ns)
     - Worst flip-flop setup slack (ns)
   * - slow
     - 1.37
     - 50.36
     - 48.98
     - 8.89
   * - fast
     - 0.41
     - 50.24
     - 49.83
     - 9.86

At both corners the worst flip-flop path runs from the code[4] flip-flop to its output port, against the 40 ns that the DAC and the replica are given to settle.

Drawn core
----------

``signoff run signoff/knivel_core.toml`` ends SIGNOFF PASS in the same CI run. The core is 160.1 by 47.2 µm (7551 µm²), clean in KLayout's and Magic's DRC decks, and matches its schematic in LVS (160 devices and 28 ports, with VREF, FORCE, SENSE, MILLER and DRIVE of the bias reference among the ports). The core to replica current ratio at code 16 with HALF, in mode 00, lies between 7.915 and 8.035 over the five corners on the extracted core (limit 8 ± 1.5%). The extraction carries 1415 fF of wiring capacitance. The seven M3 islands extend the upper row east of M2, with the same island, pitch and ends and a dummy at each end, and each switched island has its gate switch directly above it. In the extraction of this run DRAIN1 carries 129 fF of wiring capacitance against 92 fF before the islands, and VCAS1 226 fF, most of it to the island gates inside their series switches. The extracted gate net RFG carries 36.8 fF. FORCE carries 13.5 fF and the OTA's output DRIVE 53.1 fF.

.. image:: knivel_core.png

Limits of these figures
-----------------------

- ngspice has no periodic noise analysis. The noise figure comes from .noise at the calibrated operating point, with the logic idle.
- IIP3 on transistors is recorded at tt alone. The other corners have only the model's figure.
- The input compression point is recorded at tt alone, on the extracted core in the package.
- The gain and noise figure are read at RFOUT against the die's VSS, across the mixer input. The whole, iip3, p1db and envelope benches read RFOUT against the board's ground, which at tt gives 0.03 dB more gain in the ac bench. The model's fit reads against the board's ground too.
- The gain step's records (compression point, IIP3 and the tone's envelope) exist at tt alone.
- The records of IIP3, the compression point, the tone's envelope and the crossings (``make crossings``) were made on the design before the bias reference and have not been rerun.
- The reference's Miller MIM and zero resistor are simulated without layout parasitics, and its operating point record (``make reference-op``) comes from the schematic alone.
- No settling time of the reference at power-up is given. The sign-off run checks the reference's start-up only through the whole bench's code and current.
- The noise figure rows of modes 01, 10 and 11 are missed at ss, 85 C and ff, 85 C, and stand open in ``signoff/pending``.
- Row trim_error_3sigma is missed at ss, −20 C (+5.14% against ±5%) and stands open in ``signoff/pending``.
- The strap widths of the drawn core were not checked against an electromigration limit.
- The flow extracts the logic's parasitics once, with nominal RC, for both timing corners.
