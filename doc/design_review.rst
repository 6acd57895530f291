Design review
=============

The plan was reviewed before design work by reading and arithmetic, without simulation. A second review of the plan added two cases, a review of the first cut added cases 12 to 18, and a review of the second design, by one reviewer who read the specification and a description of the design and worked by arithmetic alone, added cases 19 to 22. A review of the signed-off design, by trial runs and by one reviewer who worked by arithmetic, added cases 23 to 27, and a review of the plan's revision for the array added cases 28 to 32. The table keeps each failing case, its severity, the fix that the design carries, and the test or run that covers it. Runs named ``signoff run`` are of ``signoff/yeltia.toml``, and figures are from the extracted layout at f740560 unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The PMOS load mirrors the bias reference about 40 times, so the reference's noise on ``vbp`` would reach the gain node 40 times larger and exceed the whole noise budget.
     - blocks noise_hg
     - RC low-pass on ``vbp``, ``vbb`` and ``vcas`` (res_high_po into MOS gate capacitors), settling start-up within 4.7 us at ss_cold.
     - ``noise`` bench at every corner. It prints the largest contributors, and the 0.35 um wide filter resistors, of the bias lines and of the sink's drive, read 1.05 nArms together at typical.
   * - 2
     - A 100 nF bench coupling capacitor charges through 200 ohm for tens of microseconds, which spoils the start-up time and the idle power.
     - blocks startup_time
     - 4.7 nF coupling capacitor and a 0 V sense source in series with it; supply current, power and start-up exclude its current.
     - ``startup`` rows at both ramps; ``function`` power rows.
   * - 3
     - With equal units the step falls low at ss_hot, and a small switch adds its resistance to low gain.
     - blocks gain_step
     - Units built from equal segments, switch NMOS of W/L 530, both ranges centred on their corner spreads. The drawn cell has 20 input-side and 22 output-side segments (case 17).
     - ``ac`` rows at five corners; the project's ``fb_switch`` row holds the switch under 50 ohm at every corner.
   * - 4
     - At ss_cold the buffer sink would fall to 0.75 of its typical current while the load needs 1.2 mA peak.
     - blocks thd_hg
     - The class-A stage had a sink of 3.6 mA at typical and 3.0 mA at ss_cold. The class-AB stage of case 26 drives its sink from the gain node, so the sink follows the load.
     - ``thd`` rows at every corner; ``mc_thd`` rows at ss_cold and ss_hot (-35.4 dB in the worst sample).
   * - 5
     - Loop and model benches that wire the leaf blocks themselves cannot run on a flat extracted netlist.
     - blocks pm on the layout
     - The feedback network's output end is the top-level pin ``fb``, joined to ``out`` by every user; Tian's probe sits between ``out`` and ``fb``. The model bench opens the loop at ``fb`` and reads the labelled nets ``in``, ``gn``, ``out``, ``fb``, ``vbp``, ``vbb`` and ``vcas`` of a copy of the cell whose labelled nets are made ports; it names no device.
     - ``loop`` bench on the top cell; ``model`` bench of ``signoff run`` on the extracted cell at every corner, with ``model_zt15`` met (0.011 dB at worst).
   * - 6
     - A signed mismatch shift of -0.5 dB would meet a lone maximum of 0.3 dB.
     - minor
     - ``ztdev`` is the magnitude of the shift.
     - pytest ``test_ztdev_magnitude_of_shift``, with samples 0.5 dB low and high.
   * - 7
     - The loop gain of 5 at 15 MHz is out of reach with the plan's gm and 20.7 pF.
     - costs margin
     - Window centred by the segment length and counts instead.
     - ``loop`` and ``ac`` benches.
   * - 8
     - The load's gm cannot reach half of gm1 with a low saturation voltage.
     - stretch noise only
     - With the bleed the load carries a quarter of the input current and its gm is a fifth of gm1.
     - ``noise`` stretch row, 10.11 nArms at ss_hot on the extracted layout.
   * - 9
     - The function bench at a 15 MHz step over 120 us would take 8 to 15 minutes a corner.
     - costs CI time
     - 13 us at a 0.25 ns step bound. The drawn cell is simulated with its parallel fingers merged, so the specification rows and the faults of the whole models run on it took about 3 minutes on 8 cores at f740560.
     - CI wall time printed by ``.ci/run``.
   * - 10
     - A MIM capacitor across each series segment gives no damping: 21 capacitors of 12 fF in series make 0.6 fF across the unit, and 5 pF each would need more area than the whole amplifier.
     - blocks pm and peaking
     - Only the resistors are segmented. One MIM capacitor spans each whole unit, and the input-side one is a third of the output-side one (case 19).
     - The project's ``fb_cap_lg`` row on the ``fbnet`` bench holds the capacitance across the output-side unit between 300 and 500 fF at every corner, and the planted fault ``segment_caps.patch`` shows that it fails with a capacitor across every segment.
   * - 11
     - The transimpedance window is centred only on corners where resistors and transistors move together.
     - blocks zt15 and bw
     - The crossings are a configuration of their own, ``signoff/yeltia_cross.toml``, with the transimpedance, step, bandwidth, peaking and phase-margin rows at 14 crossings. In the first cut the high-gain bandwidth fell to 23.9 MHz with fast transistors, high resistors, 85 C and 1.62 V. The weak-inversion bias core of the second design holds gm1 in proportion to 1/R, and the bandwidth there reads 26.8 MHz on the extracted layout.
     - ``signoff run signoff/yeltia_cross.toml`` in CI.
   * - 12
     - At ss_cold and 1.62 V the gain node rests at 1.227 V and peaks at 1.434 V, leaving the PMOS load 0.186 V against a 0.118 V saturation voltage. THD reads -18.0 dB in high gain.
     - blocks thd_hg, thd_lg, mc_thd_hg, mc_thd_lg
     - A bleed current source into the cascode node on its own filtered line, so the load carries a quarter of the input current near weak inversion. Its Vdsat falls to 0.086 V, and it keeps 0.224 V at the top of the swing on the extracted layout. THD reads -38.6 dB at ss_cold and -35.4 dB in the worst mismatch sample.
     - ``thd`` rows at every corner and the ``mc_thd`` rows. The ``thd`` bench prints ``load_vsd_min_hg_v`` and ``sink_vds_min_hg_v`` (and the low-gain pair) at every corner.
   * - 13
     - Moving DC levels alone recovers about 0.12 V, which the first cut's attempts showed to be too little.
     - shows that sizes cannot close it
     - The bleed is the main lever. The input device moved to L = 0.35 um (50 mV less gate-source voltage), and a follower at L = 0.25 or 0.35 um was tried and dropped because it cost linearity at typical.
     - The attempts in the design failure notes, with their figures at tt and ss_cold.
   * - 14
     - The load's Cgd couples the gain-node swing onto ``vbp``, which acts as a conductance at the gain node larger than the load's own gds.
     - costs THD and loop gain
     - ``vbp`` carries 25 pF of lvt PMOS capacitance besides the load's own 20 pF gate, so the coupling falls from about 2.5 to 1.6 percent.
     - ``thd`` and ``loop`` at every corner.
   * - 15
     - The strong-inversion beta multiplier gives the input device 0.57 of its typical current at ss_cold, because its current falls as 1/R squared, and the high-gain bandwidth falls to 23.9 MHz at the fast, high-resistor, 85 C, 1.62 V crossing.
     - blocks bw_hg at a crossing
     - A beta multiplier in weak inversion, whose current is n kT ln4 / R, so gm1 follows 1/R. gm1 at ss_cold is 0.84 of typical. Its mirrors copy it through a strong-inversion NMOS reference, and the extra current goes to the bleed.
     - ``signoff/yeltia_cross.toml``, where ``bw_hg`` reads 26.8 MHz at that crossing on the extracted layout.
   * - 16
     - Lowering the input's gate-source voltage lowers the output's DC level, and the sink needs 0.22 to 0.27 V at the bottom of the swing at ff_hot.
     - may block thd at ff_hot
     - The output's least level is 0.35 V at ff_hot and 0.34 V at ss_hot on the extracted layout, so the sink keeps its saturation there. THD at ff_hot reads -41.6 dB.
     - ``sink_vds_min_hg_v`` and ``sink_vds_min_lg_v`` of the ``thd`` bench at every corner.
   * - 17
     - The step reads 6.31 dB at tt against 6.4, because the node between the units lifts high gain above the 22 to 21 segment ratio.
     - thins gain_step
     - 20 segments on the input side and 22 on the output side, so the ratio gives 5.62 dB and the lift, which grew with the smaller capacitors of the drawn cell, brings the step to 5.93 to 6.11 dB over the corners on the extracted layout.
     - ``gain_step`` on the ``ac`` bench at five corners and at the 14 crossings, on the extracted layout.
   * - 18
     - A smaller follower current saves only 18 mV but leaves the follower 0.15 mA at the negative peak of a 1.15 mA load current.
     - would block thd
     - The class-A stage kept its sink at 3.0 mA at ss_cold with a 3000 um follower. The class-AB stage of case 26 lets the sink follow the load, and its 2000 um follower keeps at least 0.47 mA over a full-scale cycle at ss_cold.
     - ``thd`` at every corner, which prints the follower's and the sink's least currents.
   * - 19
     - The poly resistors and the MIM capacitors can sit at opposite corners. With high resistors, low capacitors and 85 C the 15 MHz transimpedance rises above the window, and with low resistors, high capacitors and 0 C it falls to its lower edge.
     - blocks zt15_hg and zt15_lg at those corners
     - The gain node's shunt, 2.8 kohm and 20 pF, now sets most of the high-gain damping, the input-side MIM is a third of the output-side one, and the cascode is 0.5 um long for the bandwidth at the fast, hot, low-supply crossing. The loop's lift near 15 MHz then follows the capacitor corner much less. Over the 14 crossings and the five corners the extracted cell reads 82.69 to 85.24 dBohm in high gain and 76.65 to 79.35 dBohm in low gain. The attempts are in the design failure notes.
     - ``signoff run signoff/yeltia_cross.toml`` at f740560, SIGNOFF PASS, and the ``ac`` rows of ``signoff run``.
   * - 20
     - The specification has the cascode hold the input Miller capacitance near twice Cgd. With the bleed the cascode carries only the load's current, the factor is 6 to 8, and Cgd1 of 0.42 pF adds 2.5 to 3.4 pF at the input instead of 0.84 pF, about 0.6 nArms of noise.
     - departs from the specification's gain stage, costs noise margin
     - Kept, because the load's headroom at 1.62 V needs the bleed. A wider cascode (800 um) was tried on the schematic and raised the factor to 8.3 at tt, because its own capacitance at the cascode node counts too. The noise rows are met with 10.11 nArms at ss_hot.
     - ``miller_hg`` of the ``ac`` bench at every corner (5.76 to 6.55 on the extracted layout, with the cascode at L 0.5 um).
   * - 21
     - The PDK's transistor models have no gate resistance, so ``.noise`` leaves out the input device's gate poly. The review assumed fingers contacted at one end, 2.9 ohm and 18 percent more noise power.
     - minor, silicon margin only
     - Partly wrong. The drawn input fingers are contacted at both ends, which gives about 0.7 ohm and 4 percent more noise power, still absent from ``.noise``.
     - Not covered by a run. The noise bench does not add the gate resistance.
   * - 22
     - In low gain the range switch's gate sits at vdd, so its 0.13 pF couples supply ripple onto ``in``, about 12 nA per mV at 15 MHz, five times the other supply paths.
     - minor, no supply-rejection row
     - A 50 kohm resistor into a 2 pF MOS capacitor to ``vss`` between the range inverter and the switch's gate, a 1.6 MHz corner. On the schematic at tt the feedback network's share of the low-gain ripple fell from 11.8 to 1.1 nA per mV (case 25).
     - The ``psrr`` rows ``psr_vdd_lg`` at every corner.
   * - 23
     - The whole cell's current ran in two 3 um metal2 tracks fed from one edge. At ss_cold vdd fell about 30 mV at the load and vss rose about 24 mV at the input device, and with the tracks' 5.9 and 4.7 ohm in the feeds THD read -24.6 dB. At ff_hot the tracks carried 2.9 mA/um.
     - blocks thd_hg, thd_lg and the mismatch rows in silicon
     - Four straps on metal5 across the cell, metal4 branches to each block and via arrays at every level. The layout script counts the squares and cuts it draws and stops if a pin-to-block resistance or a current density is over its limit. The largest resistances are 0.236 ohm on ``vdd``, 0.181 on ``vss``, 0.357 on ``vddo`` and 0.500 on ``vsso``, and the densest supply wire carries 0.90 mA/um at ff_hot. A 17 pF MOS capacitor decouples ``vdd`` to ``vss`` beside the gain stage.
     - The ``rails`` bench at every corner: the distortion bench with each net's largest rail resistance and 0.5 ohm and 1 nH in series with each pin. ``thd_rails_hg`` reads -38.5 dB at ss_cold against -38.6 dB with ideal feeds.
   * - 24
     - The follower's drain was on ``vdd``, so every channel's load current flowed in the shared supply, and a silent neighbour on the same feed picked up about 0.8 of the minimum echo.
     - blocks the array
     - The follower and its sink moved to their own pins, ``vddo`` and ``vsso``.
     - The ``psrr`` rows on ``vdd``, ``vddo`` and ``vsso`` and the ``neighbour`` rows, at every corner. ``xtalk_hg`` reads -47.4 dB at ss_hot against -50 dB and is listed in ``signoff/pending``.
   * - 25
     - A split-supply trial put about half of the high-gain supply rejection on the follower's drain, and in low gain the range switch's gate at ``vdd`` carried 11.8 nA per mV onto ``in``.
     - costs the array's noise floor
     - ``vddo`` for the follower, a 50 kohm and 2 pF filter on the range switch's gate (1.1 nA per mV left), and the sink's diode on ``vsso``. The class-AB stage's 2000 um follower has two thirds of the class-A follower's gate-drain capacitance to ``vddo``. The load's drain junction still joins the gain node to ``vdd``, which the design failure notes analyse.
     - The ``psrr`` rows. ``psr_vddo_hg`` is met (-22.9 dB at ss_cold). ``psr_vdd_hg`` (-12.3 dB at ss_hot) and ``psr_vdd_lg`` (-18.0 dB) miss -20 dB and are listed in ``signoff/pending``.
   * - 26
     - The follower's sink takes 3.64 of the 6.46 mA at tt, and a class-A follower cut to 2.0 mA loses THD at the slow corners.
     - blocks the 8 mW stretch row
     - A class-AB stage. The sink mirrors a diode whose current a PMOS pair on ``vddo`` steers, and one gate of the pair takes a third of the gain node's swing through a MIM capacitor, high-passed by 10 kohm near 20 MHz. The sink idles at 1.29 mA at tt on the schematic and pulls harder on the negative half-wave. Nothing is added at ``in``.
     - The ``power`` stretch rows, met with 7.80 and 7.83 mW at tt, with every binding row met and THD at -38.6 dB at ss_cold. The attempts are in the design failure notes.
   * - 27
     - The layout picture was drawn in black hatching without layer colours or block names.
     - minor
     - The picture is drawn in the PDK's layer colours with the four blocks outlined and named, from the block outlines that the layout script writes.
     - The committed picture, generated by ``make picture``.
   * - 28
     - An output stage that returns the load's current through ``vss`` moves a silent neighbour's ``vss``, the input's reference, and its input turns that into an echo.
     - blocks the array
     - The output stage has its own pair, ``vddo`` and ``vsso``. ``vss`` carries the gain stage's, the bias's and the feedback network's current only.
     - The ``neighbour`` bench, with a feed of 0.5 ohm and 1 nH on each of the four pins and the transducers returned to the board's ground. With them returned to the chip's ``vss`` the pickup reads -77.2 dB at tt, and the silent channel's ``vss`` moves 47 uVpp at tt and 52 uVpp at ss_hot.
   * - 29
     - A constant-current follower sources at most its constant branch, which leaves its shunt device cut off at the positive peak in some mismatch samples at ss_cold unless that branch keeps about 2.1 mA at tt.
     - blocks the 8 mW stretch row
     - The class-AB stage of case 26 has no constant branch that must carry the load's peak. Its sink eases off on the positive half-wave while the follower sources, and pulls harder on the negative one.
     - The ``thd`` bench prints the least current in the follower and in the sink over the analysed cycles at every corner: at ss_cold 0.47 and 0.26 mA, and 0.33 and 0.14 mA in the worst of the 40 mismatch samples of the ``mc_thd`` rows.
   * - 30
     - Rails sized by strap resistance alone leave out the vias, which add about 2.8 ohm for 2 x 2 arrays from metal4 to metal1.
     - blocks THD in silicon
     - The layout script counts the cuts of every via array it draws (via3 and via4 of 15 to 1,680 cuts) with the per-cut resistances of Magic's technology file, and adds them to the straps' squares.
     - The rail report of ``make layout`` and the ``rails`` bench.
   * - 31
     - Holding the bias lines' filter capacitors does not give a 1 us wake, because the load's gate charge shares with its held line.
     - blocks a wake row
     - Open, for the power-down work.
     - Not covered by a run yet.
   * - 32
     - A neighbour's wake on a shared feed steps a listening channel's ``vss`` by about 2.2 mV and puts about 2.4 mV at its output.
     - blocks an asynchronous power-down in the array
     - Open, for the power-down work. Channels on one feed are meant to change state together, outside every receive window.
     - Not covered by a run yet.
