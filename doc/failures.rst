Design failures
===============

Each failure below was met while the amplifier was built and run with ``signoff sim``, first at typical and then at the five corners. Each note gives the cause and the fix, or says that the failure is still open. Figures are from the schematic unless a note names the extracted cell.

Cascode bias above the gain node
--------------------------------

The first ``vcas`` came from two stacked lvt diodes and sat at 1.47 V. The input device's drain rose to 0.73 V, the cascode fell into triode, and the loop gain at 15 MHz dropped to 0.8, so the transimpedance sagged to 13 MHz of bandwidth. ``vcas`` now comes from one lvt diode at the cascode's current density on top of a 15 kohm res_high_po, so it sits one IR drop of 0.28 V above the cascode's own gate-source voltage.

Filter capacitors wired by their drains
---------------------------------------

The first MOS filter capacitors had the gate on the supply and the drain on the bias line, so the bias lines were not filtered. The load reference's noise, mirrored 40 times, gave 15.3 nArms at typical, and the largest contributor in the noise list was the reference diode. With the gates on ``vbp`` and ``vcas`` the noise fell to 8.2 nArms.

Gain node of 2 kohm
-------------------

With a cascode of L = 0.15 um the cascode's output resistance was about 300 ohm times its gain, and with a load of L = 0.5 um the gain node held only 2 kohm. The open-loop gain was 85 and the loop gain at 15 MHz 2.2. A cascode of L = 0.5 um and a load of L = 1 um raised the open-loop gain to 190 and the loop gain to 4.

Peaking from the resistor strings
---------------------------------

With 0.24 pF across each unit, the distributed capacitance of the poly segments to the substrate delayed the feedback. The high range peaked by 1.7 dB near 35 MHz with a phase margin of 49 degrees. About 0.3 pF across each unit gives 65 degrees and no peaking above 0.1 dB.

Gain step above its window
--------------------------

With the plan's 22 against 21 segments the typical step first read 6.44 dB. The off switch and the string's own capacitance load the node between the units, which lifts the high range at 15 MHz instead of lowering it. Once the load was enlarged for headroom the high range lost more loop gain, and 22 against 21 segments again centred the step, between 6.05 and 6.31 dB over the corners.

Slow start-up
-------------

A 100 kohm filter resistor into the gate capacitor gave a time constant near 1.8 us. The load current reached 2 percent of its final value only after 8 us, against 10 us. A 50 kohm resistor settles it in 4.1 us at typical and 4.5 us at ss_cold.

Echo bursts that never ended
----------------------------

The first ``function`` deck used the seventh argument of ngspice's SIN source as a cycle count. ngspice ignores it, so the high-gain burst ran on through the low-gain burst and the low-gain output read 603 mVpp. The bursts are now gated behavioural current sources in the bench, which start and stop at a zero crossing.

Distortion at the slow corner
-----------------------------

In the first cut THD missed -30 dB at ss_cold and ss_hot, with -18.0 dB in high gain and -20.1 dB in low gain at ss_cold, while typical read -37.4 and -42.7 dB. At 1.62 V and 0 C the input sat at 0.63 V and the follower needed 0.61 V, so the gain node rested at 1.23 V and peaked at 1.434 V for 25 uApp. That left the PMOS load 0.186 V of source-drain voltage against a Vdsat of 0.118 V, and its output resistance collapsed at every positive peak. With an ideal current source in place of the load, THD improved to -32 dB.

Three size changes within that topology were tried, each on the ``thd``, ``ac``, ``loop`` and ``noise`` benches at tt and ss_cold:

#. Load widened from 600/1 to 1200/1 and 2400/1 um to lower its saturation voltage. THD at ss_cold improved from -13 to -16 and -19 dB, while the load's capacitance at the gain node cut the loop gain at 15 MHz.
#. Input device of 4000/0.25 um and follower of 4000/0.35 um, which use the lower threshold of longer lvt devices to lower the gain node by 0.12 V. The follower's capacitance at the gain node cut the phase margin to 44 degrees, and THD stayed at -20 dB.
#. Load of 840/0.35 and 1200/0.5 um for the same saturation voltage with less capacitance. THD at ss_cold reached -27 and -24 dB, but the short load halved the gain node's resistance, so the bandwidth at ss_cold fell to 17 and 21 MHz and the step to 4.7 and 5.2 dB.

The design was then changed. A bleed current source into the cascode node takes most of the input device's current, so the load carries only a part of it from a bias line of its own and sits near weak inversion. Four attempts of the changed design were run. The figures are high gain unless both ranges are given (high, then low).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Attempt
     - Change
     - tt
     - ss_cold
   * - 1
     - Bleed of 85 percent of the input current on its own line, strong-inversion bias core, input L = 0.35 um, MIM capacitors 1.8 times the area, segments 0.9 times as long
     - THD -44.3 and -52.4 dB, 84.33 and 77.37 dBohm, step 6.96 dB, 46.6 MHz, peaking 1.30 dB, PM 47.6 and 52.7 deg, 9.86 nArms
     - THD -33.4 and -41.5 dB at 474 mVpp, 85.62 dBohm, step 7.31 dB, 37.8 MHz, peaking 1.33 dB, PM 47.2 deg, 9.98 nArms
   * - 2
     - As 1 with a beta multiplier in weak inversion
     - THD -41.7 and -49.9 dB, 84.43 and 77.41 dBohm, step 7.02 dB, peaking 1.51 dB, PM 46.2 and 51.5 deg, 9.86 nArms
     - THD -33.8 and -42.0 dB, 85.57 dBohm, step 7.29 dB, peaking 1.25 dB, PM 47.7 deg, 9.73 nArms
   * - 3
     - As 2 with an ideal 5 kohm and 10 pF in series from the gain node to ground, MIM capacitors 1.44 times the area, 21 and 22 segments
     - THD -45.4 and -48.9 dB, 84.60 and 78.49 dBohm, step 6.11 dB, 33.5 MHz, peaking 0.36 dB, PM 65.4 and 65.3 deg, 9.82 nArms
     - THD -35.3 and -38.0 dB, 85.17 dBohm, step 5.95 dB, 26.4 MHz, peaking 0.41 dB, PM 68.1 deg, 9.71 nArms
   * - 4
     - As 3 with the shunt drawn from the PDK (res_high_po and an NMOS capacitor), load at a quarter of the input current, bleed at L = 2 um, follower 3000 um wide, cascode L = 0.25 um, 25 pF on ``vbp``
     - THD -47.9 and -52.7 dB, 84.22 and 78.04 dBohm, step 6.18 dB, 36.3 MHz, peaking 0.26 dB, PM 66.2 and 67.1 deg, 8.72 nArms
     - THD -34.3 and -38.7 dB at 435 mVpp, 84.91 dBohm, step 6.15 dB, 29.4 MHz, peaking 0.23 dB, PM 68.4 deg, 8.64 nArms

Attempts 1 and 2 met the THD rows but broke the loop. The bleed raised the gain node's resistance so far that the loop became a double integrator between the gain-node pole and the feedback zero. The high range then peaked near 15 MHz, which lifted the step above 6.4 dB and spread the high-gain transimpedance over 3.04 dB of the 3 dB window. The weak-inversion core holds gm1 at 0.85 of typical at the slow corners instead of 0.80, which did not change the loop's shape. The series RC of attempt 3 makes the gain node resistive from 3 MHz up, so the loop is a single integrator through crossover and the phase margin returned to 65 degrees. Attempt 4 is the design. Its load keeps 0.200 V at the top of the swing at ss_cold against a Vdsat of 0.086 V, and every row of the specification is met at the five corners and over 40 mismatch samples at ss_cold and ss_hot (THD -33.7 dB in the worst sample).

The bleed costs input capacitance. The cascode carries only the load's current, so the input Miller factor, printed by the ``ac`` bench as ``miller_hg``, reads 6.8 at tt and up to 8.1 at ff_hot instead of about 2. With the 0.6 pF of Cgd of the input device this adds about 3 pF to the 23 pF at the input. The input noise still fell, to 8.7 nArms at tt, because the load's gm fell to a fifth of gm1.

Bandwidth of the drawn cell
---------------------------

The first extraction of the drawn amplifier read a high-gain bandwidth of 31.7 MHz at tt and 25.2 MHz at ss_hot, against 36.3 and 28.8 MHz on the schematic, and 24.1 MHz at the fast, high-resistor, 85 C, 1.62 V crossing. The transimpedance fell by 0.23 dB. The gain node's wiring came to about 0.5 pF against the 40 fF estimate, and each drawn MIM capacitor carries about 22 fF of fringe besides its area, so the loop lost gain near crossover while the feedback zero moved down. The output-side MIM capacitor was reduced from 15.5 to 14.0 um square (the input-side one in proportion), the gain-node shunt resistor was lengthened from 21 to 23 um, and the input-side unit was shortened to 20 segments because the smaller capacitors lift the high range at 15 MHz. The extraction then reads 35.9 MHz at tt, 29.0 MHz at ss_hot and 27.7 MHz at that crossing, with the step between 5.89 and 6.01 dB. These figures come from ``signoff sim`` of the ``ac`` bench on the extracted cell, at the five corners and the six crossings.

Generated devices drawn twice
-----------------------------

Running the layout script a second time in a folder that still held the first run's ``.mag`` files loaded the old cell back, and every generated device was drawn twice. DRC then found MIM-to-via spacing errors and LVS failed. ``make layout`` deletes the folder's ``.mag`` and GDS files before it draws.

Transimpedance window at opposite resistor and capacitor corners
----------------------------------------------------------------

The specification's corners move the poly resistors and the MIM capacitors together. The PDK also has corners that move them apart, and at slow transistors, high resistors, low capacitors and 85 C the extracted cell reads 85.68 dBohm in high gain and 79.66 dBohm in low gain, above 85.5 and 79.5. At fast transistors, low resistors, high capacitors and 0 C it reads 82.61 and 76.67 dBohm. The resistors alone span 2.8 dB over their corners and 0 to 85 C, and the capacitors move the 15 MHz roll-off and the loop's lift near 15 MHz by a further 0.1 to 0.2 dB at each end, so the 14 crossings span 3.08 dB in high gain against the 3.0 dB window. No centring fits it.

The attempts below changed only the element values in the extracted netlist and the schematic (the output-side MIM side, the input-side one in proportion, and the shunt resistor's length), and were run with ``signoff sim`` of the ``ac`` and ``loop`` benches at the five corners and all 14 crossings. Figures are the high-gain spread, the high-gain bandwidth at the worst crossing, and the phase margin.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - High-gain transimpedance over corners and crossings
     - Bandwidth and phase margin
   * - MIM 11 um (smaller capacitors, less C in the roll-off)
     - 83.16 to 86.49 dBohm (3.33 dB)
     - 32.9 MHz, 51 deg, peaking 1.5 dB
   * - MIM 11 um, shunt 19 um
     - 83.15 to 86.37 dBohm (3.22 dB)
     - 31.6 MHz, 53 deg
   * - MIM 10 um, shunt 17 um
     - 83.31 to 86.53 dBohm (3.22 dB)
     - 32.1 MHz, 51 deg
   * - shunt 19 um
     - 82.58 to 85.54 dBohm (2.96 dB)
     - 26.3 MHz, 63 deg
   * - MIM 15 um, shunt 21 um
     - 82.37 to 85.30 dBohm (2.93 dB)
     - 24.9 MHz at the fast, high-resistor, 85 C, 1.62 V crossing, 65 deg
   * - MIM 16 um
     - 82.14 to 85.04 dBohm (2.90 dB)
     - 23.3 MHz at that crossing, 67 deg

Smaller capacitors let the loop's lift grow and vary more, and larger ones or a smaller shunt narrow the spread only by giving up the bandwidth at that crossing, so no value left more than about 0.03 dB of margin on both rows.

The 15 MHz transimpedance was then split, on the extracted cell, into its low-frequency resistance, the capacitors' roll-off and the loop's lift, 20 log of T over 1 + T. Of the high-gain spread of 3.07 dB, 2.76 dB was the resistance, -0.05 dB the roll-off and 0.36 dB the lift. The lift followed the MIM corner through the feedback zero's lead, by 0.17 to 0.29 dB at ss and 85 C, and the resistor corner moved it by 0.01 to 0.11 dB only. Three further attempts changed the gain stage and the feedback network, with ``signoff sim`` of the ``ac`` and ``loop`` benches at the five corners and the 14 crossings on the extracted netlist with the element values edited, and on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Change
     - Transimpedance over the 19 cases, high and low gain
     - Bandwidth and phase margin
   * - A1. Shunt capacitor of 30 pF in place of 10 pF, shunt resistor kept at 5.5 kohm
     - 82.43 to 85.53 dBohm (3.09 dB), 76.58 to 79.57 dBohm
     - 27.4 MHz, 61 deg
   * - A2. Shunt resistor halved to 2.8 kohm with 20 pF, input-side MIM 8 by 8 um
     - 82.59 to 85.33 dBohm (2.74 dB), 76.48 to 79.27 dBohm (2.79 dB)
     - 25.8 MHz, 64 deg
   * - A3. As A2, cascode at L 0.5 um, segments of 5.2 and 5.395 um
     - 82.64 to 85.36 dBohm (2.72 dB), 76.61 to 79.38 dBohm (2.78 dB)
     - 26.5 MHz, 63 deg

A larger shunt capacitor took about 0.17 dB of lift off every case and left the spread as it was, because the part of the lift that varies comes from the feedback zero's lead. Halving the shunt resistor lowers the high-gain loop gain at 15 MHz to 1.5 to 2.1, and the lift then falls a little with high resistors instead of rising. The smaller input-side MIM takes most of the capacitor corner out of the high-gain roll-off. A2 missed the low-gain window by 0.02 dB only because the segments had not been centred again, and A3 fitted both windows by about 0.1 dB. Low gain takes its damping from the output-side MIM alone, so a larger one takes its bandwidth under 26 MHz.

The class-AB output stage, drawn together with A3, moved both edges down by 0.1 to 0.3 dB on the extracted cell, and segments of unequal length broke the model bench's reading of the range switch, which takes the output-side unit as 22 of 42 equal segments. Both units' segments are therefore 5.58 um long. In ``signoff run signoff/yeltia_cross.toml`` at f740560 the 14 crossings and the five corners read 82.69 to 85.24 dBohm in high gain and 76.65 to 79.35 dBohm in low gain, 0.19 and 0.15 dB inside the windows, and both rows are met.

Model a decibel high
--------------------

The first model gave the gain node its resistance, its capacitance and one series RC, fitted to the gain node's admittance on the extracted cell at tt. The fit missed by up to 96 percent, with a resistance of 6e11 ohm, and the model read 85.21 dBohm at 15 MHz in high gain against the transistors' 84.19, an error of 1.0 dB against the 0.5 dB limit. Two causes were read from the admittance over frequency: it held 83 pF at 100 kHz, where the swing that the load's gate-drain capacitance puts on ``vbp`` comes back as load current, and its conductance turned negative above 150 MHz, the follower's input with its load. The follower's gate-source capacitance, measured at ``gn`` with ``out`` driven, now joins ``gn`` to ``out`` in the equations, and the gain node's own admittance carries a second series RC for the load's gate line, fitted by Sanathanan and Koerner's iteration of Levy's method; the fit's worst error is 0.25 percent. The error fell to -0.10 dB in high gain.

The model's noise then read 9.31 nArms against the transistors' 8.71. The gain node's noise reached the input through the model's constant input capacitance, but 14 fF carries the gain node's swing back to the input through the cascode's finite gain, which the input's measured admittance had counted as its own. That coupling now stands between ``gn`` and ``in``, and the input's own admittance is a flat 26.0 pF from 3 to 200 MHz. With the cascode node's delay on the input device's current, read from the transconductance's phase, the error at tt is -0.049 dB in high gain and 0.004 dB in low gain, and the noise reads 8.99 against 8.71 nArms. The rest of the noise gap is the input device's noise entering the cascode node rather than the gain node, which the model leaves out and the datasheet says so.

Supply rejection and a neighbour's pickup
-----------------------------------------

The supply-rejection rows hold the ripple at ``out`` to 20 dB below the ripple on ``vdd``, ``vddo`` and ``vsso`` at 15 MHz, and the neighbour row holds a silent channel's output 50 dB below a driven neighbour's on one supply feed, with the transducers returned to the board's ground. Five designs were run on the schematic. Figures are the worst corner's that was run, in high gain, where every miss lies.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Design
     - ``vdd``
     - ``vddo``
     - ``vsso``
     - Neighbour
   * - 1. Follower and sink on ``vddo`` and ``vsso``, sink gate on ``vbn`` (referred to ``vss``), run at tt only
     - -19.8 dB, tt
     - -21.7 dB, tt
     - -14.8 dB, tt
     - not run
   * - 2. As 1, with the sink's gate filtered to ``vsso`` and an RC on the range switch's gate
     - -16.1 dB, ss_hot
     - -20.0 dB, ss_cold
     - -25.9 dB, ss_cold
     - -47.2 dB, ss_hot
   * - 3. As 2, with the load at W 1200 and L 0.5 um (its reference alike)
     - -15.7 dB, ss_hot
     - -20.6 dB, ss_cold
     - -26.7 dB, ss_cold
     - -48.8 dB, ss_hot
   * - 4. As 2, with the load at W 1200 and L 1 um
     - -19.0 dB, ss_hot
     - -20.4 dB, ss_cold
     - -27.0 dB, ss_cold
     - -49.8 dB, ss_hot
   * - 5. As 2, with the load at W 800 and L 1 um
     - -19.9 dB, ss_hot
     - not run
     - not run
     - -50.8 dB, ss_hot

In low gain the ``vdd`` row read -21.7, -21.4 and -24.7 dB at ss_hot on the schematic in designs 2, 3 and 4, so it is lost only on the extracted cell, and the ``vddo`` row in low gain read -25.9 dB or better in every design.

The sink's gate-source voltage first followed the ripple on ``vsso``, because ``vbn`` comes from a diode on ``vss``. The sink then modulated the output current directly and ``vsso`` read -14.8 dB at tt. A 50 kohm resistor into an 8 pF MOS capacitor to ``vsso`` now makes the gate follow ``vsso`` above 400 kHz. The range switch's gate sat at ``vdd`` in low gain and carried 11.8 nA per mV of ripple onto ``in``, and a 50 kohm and 2 pF filter brought that share to 1.1 nA per mV.

The ``vdd`` and neighbour rows stay short in high gain for one reason. The gain node swings 0.3 to 0.45 Vpp at full scale, and about 1 pF of the load's drain junction joins it to ``vdd``, with 0.1 pF of the bleed's drain, through the cascode. The follower's 0.7 pF of gate-drain capacitance joins it to ``vddo``. With ``vdd`` held still, a split-supply trial at ss_hot read 5.5 nA per mV of input-referred ripple from the load's supply alone and 2.3 from the bleed's alone. In the neighbour bench these couplings pull the driven channel's gain-node current through the ``vss`` feed, which moves the silent channel's ``vss`` by 43 to 52 uVpp. Across the silent channel's 20.7 pF that is an input current of about 0.1 uApp. A narrower load halves its junction but raises its saturation voltage at ss_cold. At W 800 the neighbour row is met by 0.8 dB, while ``vdd`` still misses at ss_hot. THD at ss_cold falls from -32.5 to -31.2 dB on the schematic, and its worst mismatch sample falls to -30.5 dB against the specification's -30 dB. Design 2 is kept, because the binding THD rows need that margin more than the new rows need the extra decibel or two. A fix needs the gain node's swing kept off the supplies, for example by a follower whose drain is bootstrapped to its source or by an output stage that loads the gain node less. The rows stay in ``signoff/pending`` with the extracted figures below.

A current i injected at the gain node reaches ``out`` as i over gm1 and the input's capacitance, so referred to the input it is i times omega times Cin over gm1. For the load's junction Cj that is omega squared Cj Cin over gm1, in phase with the ripple: about 5.9 nA per mV at ss_hot for 1.1 pF, 24 pF and 40 mS, as the split-supply trial read. A capacitor at the input cannot cancel it, because its current is in quadrature, and the figure grows with the square of the frequency across the band.

On the extracted cell of design 2 (``signoff run signoff/yeltia.toml`` at f563423) the rows read worse than on the schematic, because the wiring adds 165 fF from the gain node to ``vdd``, 129 fF to ``vbp``, 72 fF to ``vddo`` and 16 fF from ``in`` to ``vdd``. ``psr_vdd_hg`` reads -12.5 dB at ss_hot and -14.6 dB at tt, ``psr_vdd_lg`` -18.1 dB at ss_hot, ``psr_vddo_hg`` -19.2 dB at ss_cold and ``xtalk_hg`` -46.1 dB at ss_hot. The other rows of supply rejection and pickup are met, the worst ``psr_vsso_hg`` at -24.7 dB and ``xtalk_lg`` at -51.6 dB.

A sixth attempt changed the layout alone. Ending the ``vdd`` strap short of the buffer took the gain node's coupling to ``vdd`` from 165 to 150 fF, and a metal4 shield on ``vss`` over the ``in`` channel took ``in`` to ``vdd`` from 16 to 8.9 fF. No row moved by more than 0.05 dB with the shortened strap, and with the shield ``psr_vdd_hg`` fell from -12.5 to -12.1 dB at ss_hot, since the wiring's current at the input partly offsets the gain node's. Neither change was kept. What remains is the devices' own capacitance at the gain node, which is circuit work for the output stage that replaces the class-A follower.

Output stage at 8 mW
--------------------

The class-A follower's sink carried 3.64 of the channel's 6.46 mA at tt, because the follower's gate-source voltage swings with the load's current and its sink must stay well above the load's 1.16 mA peak at ss_cold. With the sink cut to 2.0 mA the channel took 8.68 mW, and THD fell to -26.2 dB at ss_cold. The attempts below keep the follower and drive its sink from the gain node, so that the sink takes part of the load's swing and the follower's current swings less. Figures come from ``signoff sim`` of the named benches on the schematic, in high gain unless both ranges are given.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Attempt
     - tt
     - ss_cold
   * - 1. One PMOS on ``vddo`` (40/1) with its gate coupled to the gain node by 0.4 pF and to ``vddo`` by 0.5 pF, biased from a diode through 200 kohm, its drain current mirrored into the sink by 20; 1.04 mA quiescent (``thd``, ``function`` and ``op`` only)
     - 7.09 mW, THD -28.6 and -34.9 dB, least follower current 0.66 mA
     - THD -21.8 and -26.8 dB, least follower current 0.33 mA
   * - 2a. A PMOS pair in place of the single device, sink 10 times its diode, 100 uA offset, 200 uA tail
     - 7.37 mW, THD -19.7 dB
     - THD -17.4 dB
   * - 2b. As 2a, with a 0.55 pF divider to ``vss`` and 36 kohm
     - THD -35.3 dB
     - THD -25.4 dB (-27.5 at ss_hot), least follower current 0.14 mA
   * - 2c. Sink 20 times its diode, 65 uA offset, 80 uA tail
     - 7.68 mW, THD -42.3 dB
     - THD -31.3 dB (-34.1 at ss_hot)
   * - 2d. 140 uA tail, 0.47 pF divider, 24 kohm, 3000 um follower (all five corners)
     - 7.81 mW, THD -41.5 dB
     - THD -34.5 dB, least follower current 0.68 mA, but zt15_hg 85.56 dBohm and the echo 473 mVpp at ss_hot, and 45.5 deg of low-gain phase margin at ff_cold
   * - 3. As 2d with a 1500 um follower (``thd``, ``loop``, ``ac`` and ``psrr`` only)
     - low-gain phase margin 52.6 deg
     - THD -34.5 dB, but zt15_hg 82.65 dBohm at ff_cold

The single PMOS of attempt 1 is a square-law device, so its drain current carried a second harmonic 18 dB below the sink's 0.79 mA swing, and that current flowed through the follower. Its drive also followed ``out`` in phase and left the 15 pF load's current in the follower. A pair's drain currents carry no even harmonics, and a high-pass of the coupling capacitor into a resistor to ``vss`` leads the drive by 23 to 28 degrees at 15 MHz, about as much as the load's current leads its voltage. In 2a the pair's swing was larger than the offset current, so the sink's diode cut off. In 2b the quiescent current followed the bias down to 0.71 mA at ss_cold, and in 2c a 59 uA tail at ss_cold compressed the drive. 2d met THD at every corner, but the lighter follower and the sink's gain from the gain node added about 15 degrees of lag at the loop's crossover, which lifted the transimpedance at ss_hot and cut the low-gain phase margin. The 1500 um follower of attempt 3 took back the phase margin and lowered the transimpedance too far at ff_cold, so a 2000 um follower was kept, with 7.81 mW and THD of -34.9 dB at ss_cold on the schematic.

That stage, joined with the lower loop gain of the transimpedance fix at the crossings, read -32.1 dB at ss_cold on the schematic, and its sink cut off near the positive peak there. A larger divider capacitor helped a little (-33.2 and -33.5 dB with 18 and 20 um), and a shorter resistor to ``vss`` helped most. 10 kohm puts the high-pass corner near 20 MHz, so the drive leads by about 50 degrees at 15 MHz and is 0.6 of its full value. With the 15 um divider that reads -37.0 dB at ss_cold on the schematic and -34.8 dB in the worst of 10 mismatch samples. This is the stage now drawn. In ``signoff run signoff/yeltia.toml`` at f740560 on the extracted layout it takes 7.80 and 7.83 mW at tt, and THD reads -38.6 dB at ss_cold and -35.4 dB in the worst mismatch sample.
