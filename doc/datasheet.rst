Knivel datasheet
================

Knivel is a 2.4 GHz low-noise amplifier for a wearable health-patch receiver on SKY130. An nfet cascode with inductive source degeneration and an inductor load runs about 4 mA, and a 1 mA source follower drives the mixer input. At start-up a successive-approximation search trims the core's bias current against a 1:8 replica, so that the core runs at 8·Vref/Rrep and the input match and gain hold over process, supply and temperature.

Unless a table says otherwise, every figure comes from the sign-off run of ``signoff/knivel.toml`` in CI (``make check``) on commit fbd16ff, with every bench in the package fixture. Later commits changed only documents and plots. That run simulates knivel_core from its extracted layout (capacitance only) and the comparator, the buffer and the synthesised logic from their schematics. signoff labels such a mixed run "on the schematic". Model figures come from the Verilog-A model that the same run fits at each corner, and they are marked as model figures.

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
     - V(VDD) − V(VREF) = 0.500 V, through 1 kΩ on the board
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
     - reference, 0.500 V below VDD
   * - CLK
     - input
     - 10 MHz clock
   * - RST_N
     - input
     - active low, asynchronous assertion, synchronised release; calibration starts at release
   * - DONE
     - output
     - high once the trim code is final
   * - TRIM4..TRIM0
     - output
     - trim code read-back

Start-up
--------

Calibration takes 32 clocks from the release of RST_N: 2 for the reset synchroniser, 25 for the gate bias to settle through Rbias and the board DC block, and one decision for each of the 5 bits. DONE and the half-unit leg of the DAC rise together, and the comparator clock stops. The gate of M1 then settles to its bias with a time constant of 0.55 µs, so the RF path reaches its settled current about 2 µs after DONE.

Electrical characteristics
--------------------------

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
     - 17.4
     - 17.7
     - 16.5
     - 16.9
     - 15.6
   * - S11, worst from 2.40 to 2.48 GHz (dB)
     - ≤ −7
     - −23.8
     - −25.1
     - −21.6
     - −22.4
     - −22.1
   * - NF at 2.44 GHz (dB)
     - ≤ 4.5
     - 2.35
     - 2.00
     - 3.17
     - 1.84
     - 3.02
   * - Stability mu, least from 0.1 to 20 GHz
     - ≥ 1
     - 1.39
     - 1.34
     - 1.29
     - 1.60
     - 1.48
   * - Stability mu with the downbonds at 0.2 nH
     - ≥ 1
     - 1.39
     - 1.34
     - 1.29
     - 1.60
     - 1.48
   * - Largest abs(S11) from 0.1 to 20 GHz with the downbonds at 0.2 nH
     - ≤ 1
     - 0.99981
     - 0.99983
     - 0.99981
     - 0.99980
     - 0.99978
   * - Trim error, least to greatest over the mismatch run (%)
     - ±8
     - −2.87 to 1.69
     - −2.54 to 2.69
     - −2.43 to 2.34
     - −3.60 to 1.22
     - −3.07 to 1.63
   * - Trim error, mean ± 3 sigma (%)
     - ±8
     - −4.09 to 3.76
     - −3.50 to 4.41
     - −4.03 to 4.82
     - −5.29 to 3.17
     - −4.96 to 4.01
   * - Calibration clocks, whole circuit
     - ≤ 40
     - 32
     - 32
     - 32
     - 32
     - 32
   * - Gain of a 2.44 GHz tone, whole circuit (dB)
     - ≥ 10
     - 17.4
     - 17.4
     - 16.1
     - 17.1
     - 15.8
   * - Supply current, whole circuit (mA)
     - ≤ 12 at tt
     - 5.94
     - 5.36
     - 5.14
     - 7.08
     - 6.81
   * - Core current, whole circuit (mA)
     -
     - 4.00
     - 3.62
     - 3.47
     - 4.72
     - 4.55
   * - Trim code, whole circuit and search decks
     -
     - 13
     - 22
     - 19
     - 9
     - 8
   * - Settled core current against 8·Vref/Rrep, whole circuit (%)
     - ±8
     - −0.16
     - 0.32
     - 0.31
     - 0.16
     - 0.73

The trim error at tt without mismatch is −0.16%. S11 at tt, a stretch row at −10 dB, is −23.8 dB. Every figure above is taken in the package fixture. The two rows with the downbonds at 0.2 nH read mu at its least, which lies at 20 GHz at every corner, so they agree with the row above to the third decimal.

.. image:: gain.png

.. image:: s11.png

.. image:: nf.png

The three curves come from ``make datasheet``, which runs the curves bench after the trim search at each corner on the extracted core in the package. It reads S11 at the source port with the mixer load in place, so it can differ from the sp bench, whose second port loads RFOUT, by a few tenths of a dB. The shaded band is 2.40 to 2.48 GHz.

Trimmed and untrimmed current
-----------------------------

The untrimmed bench holds code 20, the code that the search picks at tt and 1.62 V without mismatch, and reads the core current over the same 30 samples as the trim bench. Both come from the sign-off run at 1.62 V.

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
     - −0.17, 1.31
     - −2.87 to 1.69
     - −0.19, 3.48
     - −9.13 to 5.89
     - 3.83 to 4.17
     - 3.69 to 4.21
     - 17 to 23
   * - ss −20 C
     - 0.46, 1.32
     - −2.54 to 2.69
     - −4.05, 3.82
     - −13.86 to 2.45
     - 3.52 to 3.79
     - 3.16 to 3.68
     - 19 to 25
   * - ss 85 C
     - 0.39, 1.47
     - −2.43 to 2.34
     - 3.23, 3.45
     - −5.56 to 9.41
     - 3.33 to 3.64
     - 3.32 to 3.76
     - 16 to 22
   * - ff −20 C
     - −1.06, 1.41
     - −3.60 to 1.22
     - −3.65, 3.47
     - −12.60 to 2.29
     - 4.47 to 4.84
     - 4.18 to 4.79
     - 18 to 24
   * - ff 85 C
     - −0.48, 1.50
     - −3.07 to 1.63
     - 2.64, 3.12
     - −5.36 to 8.27
     - 4.31 to 4.62
     - 4.33 to 4.85
     - 16 to 21

The untrimmed stretch row at ±8% is missed in 14 of 150 samples, which is the spread that the trim removes.

.. image:: trim.png

The histogram is drawn by ``make datasheet`` from the values of the last sign-off run in ``build/signoff/knivel``, the 150 samples of each row over the five corners.

Linearity
---------

The iip3 target runs two tones of equal power at 2.440 and 2.445 GHz at tt on the extracted core in the package fixture, at three powers, and extrapolates the intercept from each tone and its own third-order product (``make iip3``, 16 min 13 s on one core). The table gives each power's figures from that run.

.. list-table::
   :header-rows: 1

   * - Available power a tone (dBm)
     - Upper product 2f2 − f1 (dBc)
     - IIP3, upper (dBm)
     - Lower product 2f1 − f2 (dBc)
     - IIP3, lower (dBm)
   * - −40.0
     - −69.12
     - −5.44
     - −69.31
     - −5.35
   * - −35.0
     - −58.95
     - −5.53
     - −59.14
     - −5.43
   * - −30.0
     - −48.45
     - −5.78
     - −48.63
     - −5.68

The slopes over the three powers are 0.99 for the fundamental and 3.06 for the upper product. With the slopes held at 1 and 3, the upper product gives an IIP3 of −5.58 dBm and the lower one −5.49 dBm, so the figure is −5.58 dBm against the stretch target of −10 dBm. The same bench with an ideal supply, before the package, gave −5.37 dBm. The comparator clock is held low during the tones, as the logic holds it after DONE.

The model's IIP3 comes from its third-order transconductance alone and is −1.96 dBm at tt, 3.6 dB above the transistors. The model carries only the curvature of M1 from a DC sweep of its gate. We did not separate the rest of the difference between the cascode, the follower and effects that a DC sweep cannot show. Linearity records made with the model are therefore optimistic by about 3.6 dB at tt.

The p1db target drives one tone at 2.44 GHz at tt on the extracted core in the package fixture, at 13 powers from −40 to −8 dBm, with the comparator clock held low (``make p1db``, 9 min 47 s on one core). Each power runs a 75 ns transient at a maximum step of 5 ps, and the gain from the source EMF to RFOUT is read on the last 25 ns, 61 periods of the tone. The input 1 dB compression point is the power at which the gain falls 1 dB below its value at −40 dBm, interpolated linearly in dB between the two powers around it. The table gives each power's figures from that run.

.. list-table::
   :header-rows: 1

   * - Available power (dBm)
     - Gain (dB)
     - Change from −40 dBm (dB)
   * - −40.006
     - 17.40
     - 0.00
   * - −30.006
     - 17.38
     - −0.02
   * - −24.006
     - 17.30
     - −0.10
   * - −22.006
     - 17.23
     - −0.17
   * - −20.006
     - 17.11
     - −0.29
   * - −18.006
     - 16.88
     - −0.52
   * - −17.006
     - 16.69
     - −0.71
   * - −16.006
     - 16.42
     - −0.98
   * - −15.006
     - 16.05
     - −1.35
   * - −14.006
     - 15.59
     - −1.81
   * - −12.006
     - 14.46
     - −2.94
   * - −10.006
     - 13.13
     - −4.27
   * - −8.006
     - 11.62
     - −5.78

The gain reaches 16.40 dB, 1 dB below its value at −40 dBm, between −16.0 and −15.0 dBm, which puts the input 1 dB compression point at −15.96 dBm. The same bench with an ideal supply, before the package, gave −15.72 dBm. The powers read 0.006 dB below their settings, because the record is interpolated linearly onto its 10 ps grid. The gain takes the same loss at the source and at the output, so it does not move.

We checked the window at −8 dBm, on the bench with the ideal supply before the package, with a 100 ns transient that keeps the whole record. A large tone lifts the DC level of RFOUT by about 0.19 V, which the mixer model's 1 kΩ and 10 pF follow with a time constant of about 12 ns.

- The gain read after 50 ns lies 0.007 dB above the gain read after 75 ns.
- The gain read after 25 ns still lies 0.055 dB above it, which is why the bench waits 50 ns.
- A maximum step of 2.5 ps moves the gain read after 50 ns by 0.0004 dB.

Model
-----

``model/knivel.va`` is the calibrated LNA at one corner as a continuous-time two-port, compiled by OpenVAF. Its input is a series rin, lin and cin from RFIN to VSS. The voltage across cin drives a current gm·v + a3·v³ into a parallel tank of rt, lt and ct, and RFOUT follows the tank with gain af. An input noise voltage en and current in sit at RFIN, with their correlation ignored, and the model draws idd from VDD.

The model bench fits every parameter at each corner from extracted-core runs at that corner: the trim search, an .ac sweep from 1.5 to 3.5 GHz, .noise at 2.40, 2.44 and 2.48 GHz, the supply current, and a ±60 mV sweep of the core's gate at the trimmed code. rin is the band mean of Re(Zin), and cin is fitted to Im(Zin) over the band. lin is bounded at zero, because the extracted gate alone shows a slightly negative series inductance. In the package the downbonds add to the input loop, and lin comes out at 0.05 nH at tt and 0.19 nH at ff, 85 C, and at its bound elsewhere. The tank is fitted to the magnitude of the transimpedance over 1.5 to 3.5 GHz, since the cascode adds a phase lag that a parallel tank cannot hold. No point is met exactly, so the gain at 2.44 GHz is a residual of the fit. en and in meet the transistors' noise figure at 2.44 GHz exactly and at the band edges in the least-squares sense.

.. list-table:: Agreement, model against transistors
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
     - 0.053
     - 0.113
     - 0.116
     - 0.063
     - 0.054
   * - Model gain at 2.44 GHz (dB)
     - ≥ 10
     - 17.45
     - 17.84
     - 16.59
     - 16.83
     - 15.55
   * - Worst gain error from 2.40 to 2.48 GHz (dB)
     -
     - 0.107
     - 0.127
     - 0.117
     - 0.095
     - 0.087
   * - Worst gain error from 1.5 to 3.5 GHz (dB)
     -
     - 0.33
     - 0.22
     - 0.29
     - 0.34
     - 0.38
   * - Model S11, worst from 2.40 to 2.48 GHz (dB)
     -
     - −21.7
     - −23.1
     - −19.6
     - −22.9
     - −20.6
   * - Model NF at 2.44 GHz (dB)
     -
     - 2.34
     - 1.99
     - 3.17
     - 1.83
     - 2.99
   * - Model IIP3 (dBm)
     -
     - −1.96
     - −2.49
     - −3.34
     - −1.37
     - −1.98

.. list-table:: Model parameters
   :header-rows: 1

   * - Parameter
     - tt
     - ss −20 C
     - ss 85 C
     - ff −20 C
     - ff 85 C
   * - rin (Ω)
     - 56.5
     - 59.6
     - 50.9
     - 63.8
     - 54.3
   * - lin (nH)
     - 0.050
     - 0
     - 0
     - 0
     - 0.194
   * - cin (fF)
     - 371
     - 369
     - 373
     - 367
     - 367
   * - gm (mS)
     - 26.3
     - 27.1
     - 21.5
     - 32.3
     - 25.7
   * - a3 (mA/V³)
     - −57.6
     - −69.8
     - −59.7
     - −67.4
     - −53.7
   * - af
     - 0.779
     - 0.772
     - 0.754
     - 0.808
     - 0.775
   * - rt (Ω)
     - 120.9
     - 123.7
     - 131.0
     - 108.4
     - 114.6
   * - lt (nH)
     - 1.814
     - 1.826
     - 1.871
     - 1.729
     - 1.769
   * - ct (pF)
     - 2.194
     - 2.430
     - 2.382
     - 2.042
     - 2.003
   * - en (nV/√Hz)
     - 0.501
     - 0
     - 0
     - 0.666
     - 0.943
   * - in (pA/√Hz)
     - 3.18
     - 3.71
     - 5.15
     - 0
     - 0

At four corners one of the two noise sources sits at its bound of zero, because three noise figures within 80 MHz hardly tell a voltage from a current. The noise figure that they give is right, but the split between en and in is not a physical one. The model bench also writes each corner's model card to ``params.txt`` in its run folder.

Calibration logic
-----------------

The search logic runs through the kit's stock OpenROAD flow for sky130_fd_sc_hd with a 100 ns clock and a 5% derate on cells and nets (``make flow``, or the flow bench of the sign-off run). The routed design is timed at each corner on its own with the flow's nominal parasitics.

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
     - 1.35
   * - Borrowing window left to the latch, least at slow and fast (ns)
     - —
     - 49.01
   * - Worst setup slack of the flip-flop paths, slow and fast corners (ns)
     - —
     - 8.84
   * - Worst hold slack, slow and fast corners (ns)
     - ≥ 0
     - 0.21
   * - Failed checks of the logic bench
     - 0
     - 0
   * - Unknown outputs after reset
     - 0
     - 0

The slow corner is the kit's ss_n40C_1v60 Liberty and the fast one ff_n40C_1v95. The kit has no view at 1.62 or 1.98 V, so these are the nearest. The setup slack of 0.00 ns is the path into the enable latch of the comparator clock gate, and OpenSTA gives a borrowing path zero slack. The three rows below it are printed by the flow bench and have no limit. The window left is OpenSTA's max time borrow less the time borrowed, and the flip-flop paths are every path but the latch's.

.. list-table:: Latch and flip-flop paths at each corner (``signoff sim signoff/knivel.toml flow`` on commit 436264f)
   :header-rows: 1

   * - Corner
     - Time borrowed (ns)
     - Max time borrow (ns)
     - Window left (ns)
     - Worst flip-flop setup slack (ns)
   * - slow
     - 1.35
     - 50.36
     - 49.01
     - 8.84
   * - fast
     - 0.41
     - 50.24
     - 49.83
     - 9.85

At both corners the worst flip-flop path runs from the code[4] flip-flop to its output port, against the 40 ns that the DAC and the replica are given to settle.

Drawn core
----------

``signoff run signoff/knivel_core.toml`` ends SIGNOFF PASS. The core is 116.0 by 41.7 µm (4839 µm²), clean in KLayout's and Magic's DRC decks, and matches its schematic in LVS (85 devices and 15 ports). The core to replica current ratio at code 16 with HALF lies between 7.906 and 8.028 over the five corners on the extracted core (limit 8 ± 1.5%). The extracted gate net RFG carries 36.8 fF.

.. image:: knivel_core.png

Limits of these figures
-----------------------

- ngspice has no periodic noise analysis. The noise figure comes from .noise at the calibrated operating point, with the logic idle.
- IIP3 on transistors is recorded at tt alone. The other corners have only the model's figure.
- The input compression point is recorded at tt alone, on the extracted core in the package.
- The gain and noise figure are read at RFOUT against the die's VSS, across the mixer input. The whole, iip3 and p1db benches read RFOUT against the board's ground, which at tt gives 0.03 dB more gain in the ac bench. The model's fit reads against the board's ground too.
- The strap widths of the drawn core were not checked against an electromigration limit.
- The flow extracts the logic's parasitics once, with nominal RC, for both timing corners.
