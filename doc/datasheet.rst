Knivel datasheet
================

Knivel is a 2.4 GHz low-noise amplifier for a wearable health-patch receiver on SKY130. An nfet cascode with inductive source degeneration and an inductor load runs about 4 mA, and a 1 mA source follower drives the mixer input. Two pins step the gain down by 6, 12 or 18 dB by steering the cascode's current, without moving the input match or the trimmed bias. At start-up a successive-approximation search trims the core's bias current against a 1:8 replica, so that the core runs at 8·Vref/Rrep and the input match and gain hold over process, supply and temperature.

Unless a table says otherwise, every figure comes from the sign-off run of ``signoff/knivel.toml`` in CI (``make check``) on commit 12b2117, with every bench in the package fixture and in gain mode 00. Later commits changed only documents, plots, the wording of ``signoff/pending`` and, with every figure the same, three measurement procedures. That run simulates knivel_core from its extracted layout (capacitance only) and the comparator, the buffer and the synthesised logic from their schematics. signoff labels such a mixed run "on the schematic". Model figures come from the Verilog-A model that the same run fits at each corner, and they are marked as model figures.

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
   * - GAIN1, GAIN0
     - input
     - gain step, 00 for full gain to 11 for −18 dB, decoded without a register and held at 00 until DONE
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
     - 17.81
     - 17.75
     - 16.41
     - 17.46
     - 16.23
   * - S11, worst from 2.40 to 2.48 GHz (dB)
     - ≤ −7
     - −25.3
     - −23.2
     - −22.7
     - −20.8
     - −24.3
   * - NF at 2.44 GHz (dB)
     - ≤ 4.5
     - 2.12
     - 1.83
     - 3.04
     - 1.57
     - 2.58
   * - Stability mu, least from 0.1 to 20 GHz
     - ≥ 1
     - 1.33
     - 1.29
     - 1.25
     - 1.47
     - 1.40
   * - Stability mu with the downbonds at 0.2 nH
     - ≥ 1
     - 1.33
     - 1.29
     - 1.25
     - 1.47
     - 1.40
   * - Largest abs(S11) from 0.1 to 20 GHz with the downbonds at 0.2 nH
     - ≤ 1
     - 0.99981
     - 0.99983
     - 0.99981
     - 0.99980
     - 0.99978
   * - Trim error, least to greatest over the mismatch run (%)
     - ±8
     - −4.04 to 2.61
     - −2.73 to 4.28
     - −3.32 to 3.24
     - −4.80 to 2.16
     - −3.84 to 2.32
   * - Trim error, mean ± 3 sigma (%)
     - ±8
     - −5.55 to 4.23
     - −4.80 to 4.95
     - −4.48 to 4.68
     - −6.16 to 3.44
     - −5.03 to 3.65
   * - Calibration clocks, whole circuit
     - ≤ 40
     - 32
     - 32
     - 32
     - 32
     - 32
   * - Gain of a 2.44 GHz tone, whole circuit (dB)
     - ≥ 10
     - 17.8
     - 17.3
     - 16.0
     - 17.7
     - 16.4
   * - Supply current, whole circuit (mA)
     - ≤ 12 at tt
     - 5.98
     - 5.38
     - 5.16
     - 7.15
     - 6.63
   * - Core current, whole circuit (mA)
     -
     - 4.00
     - 3.62
     - 3.47
     - 4.72
     - 4.38
   * - Trim code, whole circuit and search decks
     -
     - 13
     - 22
     - 19
     - 9
     - 7 and 8
   * - Settled core current against 8·Vref/Rrep, whole circuit (%)
     - ±8
     - −0.16
     - 0.31
     - 0.31
     - 0.16
     - −2.94

The trim error at tt without mismatch is −0.17%. S11 at tt, a stretch row at −10 dB, is −25.3 dB. At ff, 85 C the whole bench chooses code 7 where the search decks choose 8, because a decision there lies within 0.1% of its boundary and the lag of M1's gate behind VBIAS during the search moves it (design review C1). Every figure above is taken in the package fixture. The two rows with the downbonds at 0.2 nH read mu at its least, which lies at 20 GHz at every corner, so they agree with the row above to the third decimal.

.. image:: gain.png

.. image:: s11.png

.. image:: nf.png

The three curves come from ``make datasheet``, which runs the curves bench after the trim search at each corner on the extracted core in the package. It reads S11 at the source port with the mixer load in place, so it can differ from the sp bench, whose second port loads RFOUT, by a few tenths of a dB. The shaded band is 2.40 to 2.48 GHz.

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
     - 6.10
     - 6.09
     - 6.16
     - 6.17
   * - Gain step of 10 against 00 (dB)
     - 12.04 ± 1.0
     - 12.12
     - 11.96
     - 11.97
     - 12.21
     - 12.25
   * - Gain step of 11 against 00 (dB)
     - 18.06 ± 1.5
     - 18.03
     - 17.65
     - 17.69
     - 18.28
     - 18.38
   * - Gain in 01, 10 and 11 (dB)
     -
     - 11.66, 5.69, −0.21
     - 11.65, 5.79, 0.11
     - 10.32, 4.44, −1.28
     - 11.30, 5.24, −0.82
     - 10.07, 3.98, −2.14
   * - S11 in 01, 10 and 11, worst from 2.40 to 2.48 GHz (dB)
     - ≤ −7
     - −23.9, −23.5, −23.3
     - −22.4, −22.2, −22.1
     - −21.9, −21.6, −21.5
     - −20.1, −19.8, −19.8
     - −24.9, −24.5, −24.4
   * - NF in 01 at 2.44 GHz (dB)
     - ≤ 6
     - 4.91
     - 4.39
     - **6.35**
     - 4.02
     - 5.79
   * - NF in 10 at 2.44 GHz (dB)
     - ≤ 9
     - 8.62
     - 7.86
     - **10.45**
     - 7.46
     - **9.90**
   * - NF in 11 at 2.44 GHz (dB)
     - ≤ 14
     - 13.09
     - 12.05
     - **15.09**
     - 11.82
     - **14.78**
   * - mu, least from 0.1 to 20 GHz, every mode, downbonds at 0.1 and 0.2 nH
     - ≥ 1
     - 1.330
     - 1.286
     - 1.250
     - 1.469
     - 1.396
   * - Largest abs(S11) from 0.1 to 20 GHz, every mode, downbonds at 0.2 nH
     - ≤ 1
     - 0.99981
     - 0.99983
     - 0.99981
     - 0.99980
     - 0.99978
   * - Core current in 01, 10 and 11 against 00 (%)
     - ±1
     - 0.002
     - 0.002
     - 0.003
     - 0.003
     - 0.003
   * - Step time from the enable edge, 00 to 11, 11 to 00, 00 to 01 (ns)
     - ≤ 90
     - 4.6, 3.4, 2.4
     - 5.1, 4.1, 2.8
     - 5.1, 4.2, 2.7
     - 3.9, 2.7, 2.3
     - 4.0, 3.1, 2.3
   * - Decode delay in the step bench, pin to first enable (ns)
     -
     - 0.27
     - 0.51
     - 0.46
     - 0.21
     - 0.18
   * - DC current in Lout in 00, 01 and 11 (mA)
     -
     - 3.94, 1.97, 0.49
     - 3.58, 1.79, 0.45
     - 3.43, 1.72, 0.43
     - 4.64, 2.32, 0.58
     - 4.47, 2.23, 0.56

The bold noise figures miss their rows and stand in ``signoff/pending``. In the low modes the tank, the buffer and the mixer keep their noise at RFOUT while the signal falls by the step, and the through islands' own noise reaches OUT nearly whole. The design notes (Gain step) give the three attempts and the analysis. mu in every mode agrees with mode 00 to the third decimal, because its least lies at 20 GHz.

The flow bounds the delay from a GAIN pin to an enable to 10 ns with ``set_max_delay`` and times it at 1.89 ns at the slow corner and 0.63 ns at the fast one, counted from the input of the SDC's driving cell (row gain_decode_delay). With the worst step time of 5.1 ns a step settles well inside 100 ns from the pins. From those resistances and about 70 fF on an island's gate node (its gate and the switches' diffusions), by hand, the island gates' time constant is under 0.01 ns through the series switch and about 0.1 ns through the shunt, against 8 ns allowed at ss, −20 C, 1.62 V.

What the step costs the high-gain path
   The islands and switches alone cost at most 0.1 dB. The same extracted core with the former buffer, in scratch copies of the ac and noise benches, gives 17.46, 17.79, 16.49, 16.96 and 15.65 dB of gain and 2.38, 2.04, 3.26, 1.85 and 3.04 dB of noise figure at the five corners, against 17.4, 17.7, 16.5, 16.9 and 15.6 dB and 2.35, 2.00, 3.17, 1.84 and 3.02 dB in the package's sign-off run. The buffer's new tail filter and wider follower, made for the low modes, then raise the gain by up to 0.63 dB and lower the noise figure by up to 0.44 dB in mode 00, both at ff, 85 C (table of electrical characteristics), which lowers the input compression point in high gain by 0.66 dB (Linearity).

Tone envelope through a step
   ``make envelope`` drives a −30 dBm tone at tt on the extracted core and steps the pins 00 to 11 at 150 ns and back at 350 ns. The gain over blocks of two periods of the tone comes within 0.5 dB of its final value 3.18 ns after the pin edge down to mode 11 (−0.22 dB) and 1.54 ns after the edge back to mode 00 (17.79 dB).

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
     - −0.66, 1.63
     - −4.04 to 2.61
     - −0.41, 2.54
     - −7.70 to 3.19
     - 3.84 to 4.12
     - 3.73 to 4.16
     - 17 to 22
   * - ss −20 C
     - 0.08, 1.62
     - −2.73 to 4.28
     - −4.29, 2.83
     - −12.37 to −0.48
     - 3.51 to 3.74
     - 3.20 to 3.64
     - 19 to 24
   * - ss 85 C
     - 0.10, 1.53
     - −3.32 to 3.24
     - 3.03, 2.50
     - −4.10 to 6.59
     - 3.34 to 3.59
     - 3.35 to 3.72
     - 16 to 21
   * - ff −20 C
     - −1.36, 1.60
     - −4.80 to 2.16
     - −3.88, 2.55
     - −11.23 to −0.29
     - 4.48 to 4.78
     - 4.23 to 4.74
     - 18 to 23
   * - ff 85 C
     - −0.69, 1.45
     - −3.84 to 2.32
     - 2.41, 2.25
     - −4.04 to 5.78
     - 4.34 to 4.65
     - 4.38 to 4.80
     - 16 to 20

The untrimmed stretch row at ±8% is missed in 7 of 150 samples, which is the spread that the trim removes. The trim's sigma is 1.45 to 1.63%, against 1.31 to 1.50% before the gain step, because the channel's cascode bias now has its own stack, whose mismatch against the replica's reaches the ratio (design notes, Gain step).

.. image:: trim.png

The histogram is drawn by ``make datasheet`` from the values of the last sign-off run in ``build/signoff/knivel``, the 150 samples of each row over the five corners.

Linearity
---------

The iip3 target runs two tones of equal power at 2.440 and 2.445 GHz at tt on the extracted core in the package fixture, in each gain mode, at three powers, and extrapolates the intercept from each tone and its own third-order product (``make iip3``, 43 to 46 minutes a mode with the four modes and other runs at once). The powers are −40, −35 and −30 dBm a tone in mode 00 and lie higher by the nominal step in the other modes. The comparator clock is held low during the tones, as the logic holds it after DONE.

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

The model's IIP3 comes from its third-order transconductance alone and is −1.98 dBm at tt in mode 00, 4.4 dB above the transistors. The model carries only the curvature of M1 from a DC sweep of its gate. We did not separate the rest of the difference between the cascode, the follower and effects that a DC sweep cannot show. Linearity records made with the model are therefore optimistic by about 4.4 dB at tt.

The p1db target drives one tone at 2.44 GHz at tt on the extracted core in the package fixture, in each gain mode, at 13 powers, with the comparator clock held low (``make p1db``, 29 minutes a mode with the four modes and other runs at once). The powers run from −40 to −8 dBm in mode 00 and lie higher by the nominal step in the other modes, so that each mode sweeps the same stretch of output. Each power runs a 75 ns transient at a maximum step of 5 ps, and the gain from the source EMF to RFOUT is read on the last 25 ns, 61 periods of the tone. The input 1 dB compression point is the power at which the gain falls 1 dB below its value at the lowest power, interpolated linearly in dB between the two powers around it.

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

In mode 00 the buffer sets the compression point. Its 1 mA tail must swing the mixer's 200 fF, and the higher gain of the wider follower moves the point from the −15.96 dBm of the package's run to −16.62 dBm. In the low modes M1 itself compresses near −10 dBm, since the match raises the gate swing by its Q, so the step lifts the point by about 6 dB and no further. The gain of mode 00 reads 17.84 dB here against 17.81 dB in the ac bench, because this bench reads RFOUT against the board's ground. The powers read up to 0.014 dB from their settings, because the record is interpolated linearly onto its 10 ps grid. The gain takes the same loss at the source and at the output, so it does not move.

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
     - 0.083, 0.110, 0.080, 0.136
     - 0.128, 0.289, 0.522, 0.606
     - 0.111, 0.294, 0.575, 0.727
     - 0.053, 0.140, 0.304, 0.240
     - 0.041, 0.124, 0.278, 0.134
   * - Model gain at 2.44 GHz (dB)
     - ≥ 10 in 00
     - 17.92, 11.81, 5.83, −0.27
     - 17.89, 11.94, 6.30, 0.67
     - 16.53, 10.61, 5.00, −0.59
     - 17.44, 11.22, 5.04, −0.91
     - 16.24, 10.01, 3.83, −2.07
   * - Worst gain error from 2.40 to 2.48 GHz (dB)
     - 
     - 0.13, 0.21, 0.27, 0.29
     - 0.13, 0.31, 0.60, 0.82
     - 0.12, 0.29, 0.62, 0.90
     - 0.09, 0.20, 0.38, 0.26
     - 0.08, 0.19, 0.35, 0.17
   * - Worst gain error from 1.5 to 3.5 GHz (dB)
     - 
     - 0.38, 0.79, 1.07, 1.54
     - 0.25, 0.70, 1.23, 1.43
     - 0.29, 0.75, 1.26, 1.56
     - 0.35, 0.76, 0.85, 2.40
     - 0.42, 0.87, 0.93, 2.52
   * - Model S11, worst from 2.40 to 2.48 GHz (dB)
     - 
     - −23.3, −24.8, −25.4, −25.2
     - −24.6, −24.3, −23.8, −23.6
     - −20.5, −21.0, −21.3, −21.4
     - −22.0, −21.0, −20.6, −20.5
     - −22.2, −23.4, −23.8, −23.9
   * - Model NF at 2.44 GHz (dB)
     - 
     - 2.11, 4.89, 8.58, 13.04
     - 1.82, 4.37, 7.85, 12.07
     - 3.02, 6.33, 10.43, 15.24
     - 1.56, 3.99, 7.40, 11.71
     - 2.57, 5.75, 9.81, 14.62
   * - Worst noise figure error over the sources (dB)
     - 
     - 0.10, 0.11, 0.09, 0.03
     - 0.20, 0.24, 0.26, 0.25
     - 0.25, 0.29, 0.32, 0.38
     - 0.03, 0.04, 0.06, 0.16
     - 0.03, 0.05, 0.11, 0.22
   * - Model IIP3, mode 00 (dBm)
     - 
     - −1.98
     - −2.56
     - −3.39
     - −1.44
     - −1.97

The model holds its gain within 0.73 dB of the transistors in every mode at every corner (rows model_gain, model_gain_01, model_gain_10 and model_gain_11), and its noise figure within 0.38 dB at every source. Away from 2.44 GHz the low modes are not a pure parallel tank, so the error over 1.5 to 3.5 GHz grows to 2.52 dB in mode 11. The model's IIP3 comes from its third-order transconductance alone and is −1.98 dBm at tt in mode 00, 4.4 dB above the transistors' −6.36 dBm (Linearity).

.. list-table:: Model parameters shared by the modes
   :header-rows: 1

   * - Parameter
     - tt
     - ss −20 C
     - ss 85 C
     - ff −20 C
     - ff 85 C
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
     - 0.796
     - 0.789
     - 0.768
     - 0.823
     - 0.795
   * - lt (nH)
     - 1.796
     - 1.798
     - 1.837
     - 1.712
     - 1.764
   * - idd (mA)
     - 6.03
     - 5.38
     - 5.16
     - 7.23
     - 6.87

.. list-table:: Model parameters of each mode (00, 01, 10, 11 in each cell)
   :header-rows: 1

   * - Parameter
     - tt
     - ss −20 C
     - ss 85 C
     - ff −20 C
     - ff 85 C
   * - rin (Ω)
     - 57.0, 57.3, 57.5, 57.6
     - 59.7, 59.4, 59.4, 59.4
     - 51.2, 50.9, 50.8, 50.8
     - 64.4, 65.2, 65.6, 65.7
     - 54.9, 55.6, 55.9, 56.1
   * - lin (nH)
     - 0.00, 0.00, 0.00, 0.00
     - 0.00, 0.00, 0.00, 0.00
     - 0.00, 0.00, 0.00, 0.00
     - 0.00, 0.00, 0.00, 0.00
     - 0.10, 0.00, 0.00, 0.00
   * - cin (fF)
     - 369, 366, 365, 364
     - 366, 363, 362, 362
     - 370, 367, 366, 366
     - 363, 360, 360, 359
     - 366, 368, 367, 367
   * - rt (Ω)
     - 121.7, 124.1, 129.9, 124.1
     - 124.1, 125.1, 129.3, 127.9
     - 131.5, 133.1, 138.3, 137.1
     - 108.6, 112.2, 119.1, 106.5
     - 115.8, 119.6, 126.5, 109.2
   * - ct (pF)
     - 2.275, 2.254, 2.209, 2.153
     - 2.527, 2.503, 2.452, 2.378
     - 2.490, 2.466, 2.419, 2.349
     - 2.124, 2.106, 2.065, 2.018
     - 2.070, 2.052, 2.013, 1.973
   * - share
     - 1, 0.485, 0.236, 0.124
     - 1, 0.488, 0.239, 0.123
     - 1, 0.487, 0.237, 0.121
     - 1, 0.482, 0.234, 0.130
     - 1, 0.486, 0.236, 0.134
   * - en (nV/√Hz)
     - 1.28, 2.24, 3.83, 6.76
     - 1.16, 2.04, 3.48, 6.05
     - 1.68, 2.94, 5.12, 8.48
     - 1.02, 1.82, 3.12, 5.47
     - 1.45, 2.57, 4.48, 8.14
   * - in (pA/√Hz)
     - 7.02, 11.97, 20.30, 35.65
     - 6.36, 10.89, 18.41, 31.87
     - 9.19, 15.92, 27.66, 45.19
     - 5.62, 9.58, 16.09, 28.00
     - 7.98, 13.77, 23.80, 42.99
   * - correlation
     - 0.975, 0.989, 0.996, 0.999
     - 0.976, 0.989, 0.996, 0.998
     - 0.984, 0.995, 1.000, 1.000
     - 0.966, 0.984, 0.994, 0.999
     - 0.974, 0.988, 0.996, 0.999
   * - correlation phase (°)
     - 82.2, 75.8, 73.7, 72.7
     - 81.8, 75.7, 73.8, 73.1
     - 81.5, 77.0, 75.5, 71.2
     - 82.5, 74.3, 71.5, 70.2
     - 82.0, 75.7, 73.5, 72.5

en and in are both above zero in every mode at every corner, which the single source impedance of the earlier fit could not show. The correlation lies between 0.97 and 1 and rises in the low modes, where one noise source (the buffer and the tank) dominates, and at ss, 85 C in mode 11 it sits at its bound of 1. The model bench also writes each corner's model card to ``params.txt`` in its run folder.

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

``signoff run signoff/knivel_core.toml`` ends SIGNOFF PASS. The core is 153.3 by 44.5 µm (6824 µm²), clean in KLayout's and Magic's DRC decks, and matches its schematic in LVS (151 devices and 23 ports). The core to replica current ratio at code 16 with HALF, in mode 00, lies between 7.906 and 8.027 over the five corners on the extracted core (limit 8 ± 1.5%). The seven M3 islands extend the upper row east of M2, with the same island, pitch and ends and a dummy at each end, and each switched island has its gate switch directly above it. DRAIN1 carries 129 fF of wiring capacitance against 92 fF before the islands, and VCAS1 228 fF, most of it to the island gates inside their series switches. The extracted gate net RFG carries 36.8 fF.

.. image:: knivel_core.png

Limits of these figures
-----------------------

- ngspice has no periodic noise analysis. The noise figure comes from .noise at the calibrated operating point, with the logic idle.
- IIP3 on transistors is recorded at tt alone. The other corners have only the model's figure.
- The input compression point is recorded at tt alone, on the extracted core in the package.
- The gain and noise figure are read at RFOUT against the die's VSS, across the mixer input. The whole, iip3, p1db and envelope benches read RFOUT against the board's ground, which at tt gives 0.03 dB more gain in the ac bench. The model's fit reads against the board's ground too.
- The gain step's records (compression point, IIP3 and the tone's envelope) exist at tt alone.
- The noise figure rows of modes 01, 10 and 11 are missed at ss, 85 C and, for 10 and 11, at ff, 85 C, and stand in ``signoff/pending``.
- The strap widths of the drawn core were not checked against an electromigration limit.
- The flow extracts the logic's parasitics once, with nominal RC, for both timing corners.
