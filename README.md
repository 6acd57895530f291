# yeltia

yeltia is the receive transimpedance amplifier of one CMUT ultrasound channel, built from transistors on SKY130 and drawn as one cell. It turns the echo current of a 20.7 pF CMUT element into about 400 mVpp for the time-gain stage across the 7.5 to 22.5 MHz band, and drives 200 ohm in parallel with 15 pF through a coupling capacitor. The static pin GAIN selects 84 dBohm (GAIN at vdd) or 78 dBohm (GAIN at vss). The supply is 1.62 to 1.98 V and the temperature range 0 to 85 C. The output stage draws from a supply pair of its own, `vddo` and `vsso`, so that channels which share their supply feeds in an array return each other's load current away from the input's reference.

```
                +---------------------- yeltia_feedback ----------------------+
                |  input-side unit, 20 segments   output-side unit, 22 segments|
                |  (shorted by the range switch      each unit: res_high_po    |
                |   when GAIN is low)                segments, one MIM across  |
                +----+---------------------------------------------------+----+
                     |                                                   | fb
CMUT 20.7 pF    in   |                  gn                               |        4.7 nF
+ echo current ------+--> yeltia_gain --------> yeltia_buffer ---> out --+-------||---- 200 ohm || 15 pF
                         lvt input, cascode,    lvt follower in
                         bleed, PMOS load,      its own p-well,
                         RC shunt on gn,        class-AB sink
                         decoupling             driven from gn
                         (vdd, vss)             (vddo, vsso)
                              ^ vbp vbb vcas (RC filtered)  ^ vbn (the sink drive's reference)
                              +-------------- yeltia_bias --+
                              beta multiplier in weak inversion, with start-up
```

The input device (lvt, 1600/0.35) carries 2.6 mA at typical for 51 mS. A bleed current source takes three quarters of that current into the cascode node, so the PMOS load carries only a quarter of it near weak inversion. Its saturation voltage is then 86 mV at ss_cold, and it stays saturated at the top of a 25 uApp swing at 1.62 V. A series resistor and capacitor from the gain node to ground make that node resistive from 3 MHz up, so the loop is a single integrator through crossover. The shunt's 2.8 kohm holds the high-gain loop gain near 2 at 15 MHz, so the loop's lift there changes little between the resistor and capacitor corners. The cascode holds the input device's drain nearly still, but because it carries only the load's current the input Miller factor is 6 to 8 instead of about 2, which adds about 3 pF to the 23 pF at the input. The bias core runs in weak inversion, so its current is n kT ln4 / R and gm1 follows 1/R as the feedback resistors do.

The output DC level equals the input DC level, which is the input device's gate-source voltage (0.56 V at typical), because no DC current flows in the feedback network. Each feedback unit is a string of equal poly segments with one MIM capacitor across the whole unit, and the gain step is a count of segments. The input-side capacitor (0.13 pF) is a third of the output-side one, so in high gain the damping comes mostly from the gain node's shunt and the MIM's corners move the 15 MHz transimpedance little. The range switch's gate is driven through a 50 kohm and 2 pF filter, so supply ripple on the inverter does not reach `in` in low gain.

The output stage is class AB. The follower (lvt, 2000/0.15) sits in its own p-well over deep n-well, and its drain and the deep n-well are on `vddo`. Its sink, on `vsso`, is a mirror of a diode whose current a PMOS pair on `vddo` steers. One gate of the pair takes a third of the gain node's swing through a 0.3 pF MIM capacitor, high-passed by 10 kohm to `vss` near 20 MHz, so the sink pulls harder on the negative half-wave and eases off on the positive one, a little ahead of the load's current. The sink's quiescent current is 1.29 mA at typical on the schematic, about the load's 1.16 mA peak at ss_cold, and over a full-scale cycle at ss_cold the follower keeps at least 0.47 mA and the sink 0.26 mA on the extracted cell (the `thd` bench of the run at f740560). The pair's bias is a PMOS diode on `vddo` fed from `vbn`, so its DC reference current returns on `vss` and carries no signal. The load's current flows in `vddo` and `vsso` only. `vdd` and `vss` feed the bias, the gain stage and the feedback network, and `vss` is the input's reference and the substrate. The sink's substrate taps stay on `vss`, because two grounds that both tap the substrate are one net. A 17 pF MOS capacitor decouples `vdd` to `vss` beside the gain stage. Tie `vddo` to the same supply as `vdd`, and `vsso` to the same ground as `vss`, each through its own feed.

The channel takes 4.35 mA at typical and 3.29 mA at ss_cold on the extracted cell (the `op` bench of the run at f740560). The schematic's operating point at typical splits it into 2.60 mA in the input branch (bleed 1.89, load 0.71), 0.22 mA of bias, 1.29 mA in the follower and its sink and 0.24 mA in the sink's drive.

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every characteristic over the corners with its source, the curves and the model. Every figure below comes from `signoff run signoff/yeltia.toml` at commit f740560, which ended SIGNOFF OPEN on the three rows listed in `signoff/pending`, on the extracted layout: the drawn cell `yeltia`, extracted by Magic with its wiring capacitance and simulated with its parallel fingers merged. Typical is tt at 1.8 V and 27 C. The worst case is taken over the five corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot) and, for the mismatch rows, over 40 samples at ss_cold and at ss_hot. Every bench ties `vddo` to `vdd` and `vsso` to `vss` unless the bench is about them.

| Row | Limit | Typical | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| Transimpedance at 15 MHz, high gain | 82.5 to 85.5 dBohm | 84.06 | 82.86 | ff_cold | extracted | met |
| Transimpedance at 15 MHz, low gain | 76.5 to 79.5 dBohm | 78.04 | 76.93 | ff_cold | extracted | met |
| Gain step at 15 MHz | 5.6 to 6.4 dB | 6.02 | 6.11 | ss_hot | extracted | met |
| Upper -3 dB frequency, high gain | at least 25 MHz | 34.0 | 27.6 | ss_cold | extracted | met |
| Upper -3 dB frequency, low gain | at least 25 MHz | 35.4 | 27.0 | ss_hot | extracted | met |
| Peaking, high gain | at most 2 dB | 0.34 | 0.37 | ff_cold | extracted | met |
| Peaking, low gain | at most 2 dB | 0.10 | 0.12 | ff_cold | extracted | met |
| Input noise, 7.5 to 22.5 MHz, high gain | at most 16 nArms | 8.73 | 10.11 | ss_hot | extracted | met |
| Loop phase margin, high gain | at least 45 deg | 67.3 | 67.3 | tt | extracted | met |
| Loop phase margin, low gain | at least 45 deg | 68.8 | 68.6 | ff_cold | extracted | met |
| THD at 15 MHz, 25 uApp, high gain | at most -30 dB | -40.2 | -38.6 | ss_cold | extracted | met |
| THD at 15 MHz, 50 uApp, low gain | at most -30 dB | -45.5 | -43.1 | ss_cold | extracted | met |
| THD of every mismatch sample, high gain | at most -30 dB | | -35.4 | ss_cold, sample 4 | extracted | met |
| THD of every mismatch sample, low gain | at most -30 dB | | -39.6 | ss_cold, sample 4 | extracted | met |
| Transimpedance shift of a mismatch sample, high gain | at most 0.3 dB | | 0.074 | ss_cold, sample 29 | extracted | met |
| Transimpedance shift of a mismatch sample, low gain | at most 0.3 dB | | 0.029 | ss_cold, sample 3 | extracted | met |
| Supply power, high gain | at most 13 mW | 7.80 | | tt only | extracted | met |
| Supply power, low gain | at most 13 mW | 7.83 | | tt only | extracted | met |
| Echo of 25 uApp from power-up, high gain | 351 to 429 mVpp at tt | 398 | | tt only | extracted | met |
| Echo of 25 uApp from power-up, high gain | 333 to 471 mVpp | 398 | 347 | ff_cold | extracted | met |
| Echo of 50 uApp from power-up, low gain | 333 to 471 mVpp | 399 | 351 | ff_cold | extracted | met |
| Supply current settled after the ramp | at most 10 us | 4.2 | 5.1 | ss_cold, 0.1 us ramp | extracted | met |
| Supply current once started | at least 2 mA | 4.35 | 3.29 | ss_cold | extracted | met |
| Model error on 15 MHz transimpedance, worse range | at most 0.5 dB | 0.009 | 0.011 | ss_hot | model against extracted | met |
| Model's upper -3 dB frequency, high gain (project row) | at least 25 MHz | 34.0 | 27.5 | ss_cold | model | met |
| Ripple on `vdd` to `out` at 15 MHz, high gain (project row) | at most -20 dB | -14.3 | -12.3 | ss_hot | extracted | missed, pending |
| Ripple on `vdd` to `out` at 15 MHz, low gain (project row) | at most -20 dB | -20.0 | -18.0 | ss_hot | extracted | missed, pending |
| Ripple on `vddo` to `out` at 15 MHz, high gain (project row) | at most -20 dB | -24.0 | -22.9 | ss_cold | extracted | met |
| Ripple on `vddo` to `out` at 15 MHz, low gain (project row) | at most -20 dB | -29.8 | -28.7 | ss_cold | extracted | met |
| Ripple on `vsso` to `out` at 15 MHz, high gain (project row) | at most -20 dB | -36.9 | -34.3 | ss_hot | extracted | met |
| Ripple on `vsso` to `out` at 15 MHz, low gain (project row) | at most -20 dB | -42.7 | -40.2 | ss_hot | extracted | met |
| Neighbour's pickup on one feed, high gain (project row) | at most -50 dB | -48.4 | -47.4 | ss_hot | extracted | missed, pending |
| Neighbour's pickup on one feed, low gain (project row) | at most -50 dB | -54.0 | -53.0 | ss_hot | extracted | met |
| THD through the rails and feeds, 25 uApp, high gain (project row) | at most -30 dB | -40.2 | -38.5 | ss_cold | extracted, rails computed | met |
| THD through the rails and feeds, 50 uApp, low gain (project row) | at most -30 dB | -45.4 | -42.9 | ss_cold | extracted, rails computed | met |
| Model's SNR at the 18.7 nApp minimum echo, high gain | stretch, no limit | -2.7 dB | -3.9 dB | ss_hot | model | printed |
| Model's SNR at the 18.7 nApp minimum echo, low gain | stretch, no limit | -3.5 dB | -4.6 dB | ss_hot | model | printed |
| Model's yield of 1000 samples at 1.62 V | stretch, no limit | | 100 % | ss_cold and ss_hot | model | printed |

The stretch rows are printed and gate nothing. The noise stretch row (12 nArms) is met at every corner, with 10.11 nArms at ss_hot, and the power stretch row (8 mW) is met, with 7.80 and 7.83 mW at typical. The supply-rejection stretch rows (-30 dB) are met only on `vsso`, and the neighbour stretch rows (-60 dB) are missed in both ranges. The SNR of one minimum echo is negative in both ranges: 18.7 nApp is 6.6 nArms against 8.7 to 10.1 nArms of band noise, and it would be -7.7 dB at the specification's 16 nArms.

### Supplies and neighbours

The `psrr` bench puts a small signal at 15 MHz on one supply pin at a time, with the other pins still, and divides the ripple at `out` by it. The `neighbour` bench runs two channels on one feed of 0.5 ohm and 1 nH on each of the four supply pins, with the transducers returned to the board's ground. One channel is driven at full scale of its range for ten cycles at 15 MHz, and the figure is the silent channel's 15 MHz output over the driven one's, over the last eight cycles. Its free figures are the same pickup with the transducers returned to the chip's `vss`, -77.2 dB in high gain at tt and -77.4 dB at ss_hot, and the silent channel's `vss` and `vsso`, which move 47 and 692 uVpp at tt in high gain (52 and 742 uVpp at ss_hot). `vsso` moves more than with the class-A stage, because the class-AB sink's current now swings with the load's, but no channel's input is referred to it. The rails bench is the distortion bench with the largest pin-to-block resistance of each supply net in series with its pin, computed by the layout script from the drawn straps and via counts, not extracted, and 0.5 ohm and 1 nH of feed on each pin. It costs 0.06 dB of THD at ss_cold, against about 10 dB for the metal2 tracks of an earlier drawing with their resistance put in series by hand.

Three of these rows miss. The gain node swings 0.3 to 0.45 Vpp at full scale, and it is joined to `vdd` by about 1 pF of the PMOS load's drain junction, by the bleed's drain through the cascode and by about 0.3 pF of wiring. Ripple on `vdd` therefore enters the loop where the gain is highest, and in the neighbour bench the same couplings pull the driven channel's gain-node current through the `vss` feed. The silent channel's `vss` then moves 52 uVpp at ss_hot, which its 20.7 pF turns into an input current. The 2000 um follower of the class-AB stage has two thirds of the class-A follower's gate-drain capacitance to `vddo`, so the `vddo` rows are now met. Five designs and a layout change are recorded in the design failure notes. A narrower load gains up to 3.8 dB on `vdd` on the schematic but costs THD margin at ss_cold, and shielding the wiring moved no row by more than 0.4 dB. The rows `psr_vdd_hg`, `psr_vdd_lg` and `xtalk_hg` stay in `signoff/pending` with their figures. Return the transducers to the chip's `vss` where the array allows it, and give `vdd` a quiet feed of its own.

The model, `yeltia/model.py`, is the amplifier as Kirchhoff's law at `in`, `gn` and `out`: the input device's transconductance, the gain node's admittance, the follower and its sink's drive, the feedback network and two couplings, with the noise of the gain stage, the bias lines and the feedback network. The `model` bench (`python3 -m yeltia.blocks`) measures every parameter at the corner on the extracted cell, with the loop opened at `fb` and the blocks driven and read at labelled nets only, and compares the model with the closed loop of the same netlist at 15 MHz. The sink's drive enters as a transconductance from the gain node to `out` behind its high-pass and one pole of its own, fitted from 0.1 to 100 MHz. The model's error is 0.004 to 0.011 dB over the five corners. At 1.62 V, which is at ss_cold and ss_hot only, it draws 1000 samples from 20 mismatch runs of the blocks and judges them against every binding row that it computes; all 1000 pass at both corners. The yield row is therefore judged at ss_cold and ss_hot, and `make` runs the model bench at ss_cold. Its bandwidth, peaking, phase margin and noise stand beside the transistors' in the datasheet. The model uses numpy only: the specification names scipy as well, and nothing here needs it.

Rows of the project's own guard the feedback network and the model, and seven stretch rows with no limit print the datasheet's further figures at every corner: the output DC level, the supply current in each range, supply ripple on `vdd` at 15 MHz referred to the input, and the recovery after four times full scale. Three rows guard the feedback network. The capacitance across the output-side unit at 15 MHz reads 381 fF at typical and 336 to 427 fF over the corners, against 300 to 500 fF, which a capacitor across each segment instead of each unit would miss by two orders of magnitude. The range switch reads 21 ohm at typical and 46 ohm at ss_hot, against 50 ohm. These two come from the feedback network's schematic, because the drawn cell is the whole amplifier. The feedback resistors' share of the input noise reads 4.00 nArms at typical on the extracted layout, against at least 3 nArms, which shows that the poly resistor models make noise. The model's high-gain bandwidth is held to the specification's 25 MHz by a row of its own.

Two planted circuit faults are caught. `tests/faults/segment_caps.patch` puts a capacitor across every feedback segment, and `fb_cap_lg` fails. `tests/faults/cascode_gate.patch` ties the cascode's gate to the supply, in the top level and in its drawing alike, so the drawn cell is built, matched and extracted again; the model's high-gain bandwidth then falls to 9.3 MHz at tt, 8.8 to 9.3 MHz at the fast corners and 22.9 MHz at ss_hot, and `model_bw_hg` fails. At ss_cold the 1.62 V supply lies near the cascode's own bias, and the bandwidth reads 29.0 MHz. These figures are from the faults check of the same run, where the transistors' own bandwidth differs from the model's by at most 0.18 MHz.

The `thd` bench also prints the headroom at both ends of the swing and the least current in the follower and in the sink over the analysed cycles. It reads the sink's current from the `vsso` pin, less the drive's constant share of it, and the follower's as the sink's plus the load's. At ss_cold and 1.62 V the load keeps 0.224 V at the top of the swing, and the output's least level is 0.381 V, the sink's least drain-source voltage. At ss_hot, where the output sits lowest, the sink keeps 0.337 V. In high gain the follower keeps at least 0.77 mA at tt, 0.47 mA at ss_cold and 0.73 mA at ss_hot, and the sink at least 0.60, 0.26 and 0.51 mA; over the 40 mismatch samples at ss_cold the least are 0.33 and 0.14 mA.

### Crossed corners

`signoff/yeltia_cross.toml` holds the transimpedance, step, bandwidth, peaking and phase-margin rows at 14 crossings. Six put the transistors against the opposite resistor and capacitor corner: ss with low resistors and capacitors at 1.62 V, 0 C and 85 C; ff with high resistors and capacitors at 1.98 V, 0 C and 85 C; and ff at 85 C and 1.62 V with both resistor corners. Eight put the poly resistors against the opposite MIM capacitor corner, with ss or ff transistors at 0 C and 85 C. The limits are the specification's. The figures come from `signoff run signoff/yeltia_cross.toml` on the extracted layout at commit f740560, which ended SIGNOFF PASS.

| Row | Least | Greatest | Worst crossing | Status |
|---|---|---|---|---|
| Transimpedance at 15 MHz, high gain | 82.69 dBohm | 85.24 dBohm | ff, low R, high C, 0 C | met |
| Transimpedance at 15 MHz, low gain | 76.65 dBohm | 79.35 dBohm | ss, high R, low C, 85 C | met |
| Gain step at 15 MHz | 5.83 dB | 6.12 dB | ss, high R, low C, 0 C | met |
| Upper -3 dB frequency, high gain | 26.8 MHz | 38.8 MHz | ff, high R and C, 85 C, 1.62 V | met |
| Upper -3 dB frequency, low gain | 26.2 MHz | 46.8 MHz | ff, high R and C, 85 C, 1.62 V | met |
| Peaking, high gain | 0.27 dB | 0.43 dB | ss, low R and C, 0 C | met |
| Loop phase margin, high gain | 65.8 deg | 69.7 deg | ss, low R and C, 0 C | met |
| Loop phase margin, low gain | 66.9 deg | 71.5 deg | ss, low R and C, 0 C | met |

The resistors alone span 2.8 dB over their corners and temperature, against the 3.0 dB window. The rest of the spread came from the loop's lift near 15 MHz, which followed the MIM capacitor corner through the feedback zero's lead, and from the capacitors' roll-off. The gain node's shunt now sets the high-gain damping with 2.8 kohm and 20 pF, the input-side MIM is a third of the output-side one, and the cascode is 0.5 um long for bandwidth at the fast, hot, low-supply crossing. Over the 14 crossings and the five corners together the transimpedance then spans 2.55 dB in high gain and 2.70 dB in low gain, and it stays 0.19 dB inside the high-gain window and 0.15 dB inside the low-gain one. The attempts are in the design failure notes.

## Layout

![yeltia layout](doc/layout.png)

`layout/yeltia.tcl` draws the whole amplifier as the cell `yeltia` with the PDK's device generators in Magic. Each block is drawn by a procedure of its own (`layout/bias.tcl`, `gain.tcl`, `buffer.tcl` and `feedback.tcl`), all on one set of drawing helpers in `helpers.tcl`, and the top-level script places the blocks, draws the supply network with `rails.tcl` and routes between them. The bias generator lies at the bottom, the gain stage with its decoupling capacitor and the buffer above it, and the feedback network at the top. The picture is drawn in the PDK's layer colours from the GDS, with the four blocks outlined from the outlines that the layout script writes.

- The input device is two arrays of 80 fingers with a dummy finger at each end.
- The bias mirrors are common-centroid: the beta multiplier's pair as five pieces in the order B B A B B, the PMOS mirrors on `vpm` and the NMOS mirrors on `vnr` each as one array of unit fingers, mirrored about its centre, with dummies.
- The two feedback units are interdigitated segment by segment in one array of 42 segments and two end dummies, with both units' centroids at the centre of the array, so the step tracks across the die. One MIM capacitor spans each unit.
- The follower's two rows sit in their own p-well over deep n-well, inside an n-well ring tied to `vddo`, with their body tied to their source. The sink's guard ring is tied to `vss`, apart from its sources on `vsso`.
- The sink's drive sits above the follower: the PMOS pair in an n-well of its own tied to its sources, its mirrors and the sink's diode beside it, the tail, offset and bias devices in one `vddo` row, and the two MIM capacitors of the coupling above every rail branch.

The supplies are four straps on metal5 across the cell (`vsso`, `vddo`, `vss` and `vdd`, bottom up), each with its pin at the cell's edge, where an array can abut them. Metal4 branches run from the straps to each block, and via arrays join every level down to the blocks' own metal3 supply pins. The layout script counts the squares of every strap and branch and the cuts of every via array it draws, with the PDK's sheet resistances (0.047 ohm/sq on metal3 and metal4, 0.0285 on metal5) and the per-cut resistances of Magic's technology file (3.41 ohm for via3, 0.38 for via4). It writes each net's resistance from its pin to each block to `build/layout/yeltia_rails.spice` and stops with an error if one is over its limit, or if a strap, a branch or a block supply bar that it lands on carries more than 1 mA/um at the ff_hot currents. The resistance inside each block, below its metal3 supply pins, is not counted.

| Net | Bias | Gain stage | Feedback network | Buffer | Limit |
|---|---|---|---|---|---|
| `vdd` | 0.236 ohm | 0.072 ohm | 0.055 ohm | | 0.3 ohm |
| `vss` | 0.181 ohm | 0.152 ohm | 0.168 ohm | 0.110 ohm (guard rings, drive reference) | 0.3 ohm |
| `vddo` | | | | 0.357 ohm | 1 ohm |
| `vsso` | | | | 0.500 ohm | 1 ohm |

The densest supply wires are the gain stage's `vdd` and `vss` bars, with 0.90 mA/um at ff_hot, and every strap carries 0.3 mA/um or less. These figures are from the layout run of commit f740560.

The cell is 308 by 252 um, and its area figure in `signoff run signoff/yeltia_layout.toml` at f740560 is 77,519 um2. That is 82 percent of the 250 by 380 um (95,000 um2) of one amplifier with its bias in the 0.18 um CMOS front end of Analog Front End Low Noise Amplifier in 0.18-um CMOS for Ultrasound Imaging Applications, section IV and its Table II.

`signoff/yeltia_layout.toml` is a configuration of kind analog for the drawn cell alone. It runs Magic's and KLayout's DRC and the LVS match against `build/yeltia.spice` (the four leaf netlists under the top level, without the estimated wire loads), extracts the cell, and holds its area within the 300 by 300 um planned for it and its supply current at the operating point at 2 mA or more. Its planted layout fault leaves out the follower's deep n-well, which ties the follower's body and `out` to the substrate, and LVS catches it.

The models configurations simulate Magic's extraction of the cell (`signoff extract`), with every group of parallel fingers merged into one instance with `mult` and `m` by `python3 -m yeltia.merge`. Merging keeps each finger's junction areas and every wire capacitance, and the PDK's `mult` scales mismatch by the finger count as the schematic's multiplied devices do. The unmerged and the merged netlist of an earlier drawing of the cell were each run once with `signoff sim` of the `ac` and `thd` benches at tt. They gave the same transimpedance (83.993 dBohm), Miller factor (6.552) and THD (-52.18 dB), and the merged netlist ran in 23 s against 285 s. signoff checks that the merged netlist is an extraction of the cell before it simulates it.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.62 to 1.98 V, for the bias, the gain stage and the feedback network |
| `vddo` | supply | 1.62 to 1.98 V, for the follower and its deep n-well; the same supply as `vdd` |
| `vss` | supply | ground of the bias, the gain stage and the feedback network; the input's reference and the substrate |
| `vsso` | supply | ground of the follower's sink, which carries the load's current; the same ground as `vss` |
| `in` | input | CMUT element; DC level is the input device's gate-source voltage, near 0.56 V at typical |
| `out` | output | to the time-gain stage through a coupling capacitor |
| `fb` | input | output-side end of the feedback network; join it to `out` outside the cell |
| `gain` | input | static range select: vdd for 84 dBohm, vss for 78 dBohm |

The nets `gn`, `vbp`, `vbb`, `vcas` and `vbn` are labelled in the top cell for probing.

yeltia has no clocked or synthesised logic. GAIN is a static pin, buffered and inverted by transistors in the feedback network, so the specification's logic bench, OpenROAD flow and logic fault do not apply.

## Use

You need the SKY130 PDK in `$PDK_ROOT`, xschem, ngspice 45, Magic, netgen, KLayout, Python 3 with numpy, pytest and matplotlib (for the plots), and the sign-off command `signoff`.

```
make          # netlists, layout, extraction, then every bench at typical and the model at ss_cold
make layout   # build/layout/yeltia.gds, with the computed rails and the block outlines
make picture  # doc/layout.png, generated from the GDS by layout/picture.py
make check    # pytest, then signoff run on every configuration in signoff/
make thd-sweep  # THD against amplitude at three corners, recorded in doc/thd_sweep.csv
make datasheet  # doc/characteristics.rst, doc/model_corners.rst and doc/plots/, from the last run
```

`make thd-sweep` and `make datasheet` are too long or too late for CI and are run by hand after `make check`; `doc/datasheet.py` generates their files, and each file says so and names its run.

`make check` is the project's test command and what CI runs through `.ci/run`. Netlists, the layout and run folders go to `build/`.

## Sign-off

yeltia needs the machine's `signoff` command, which runs the benches at every corner and over mismatch, checks the drawn cell, and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. The runs of the layout configuration and of the crossed corners end SIGNOFF PASS. The run of `signoff/yeltia.toml` ends SIGNOFF OPEN, because its three supply-rejection and neighbour rows in `signoff/pending` are still open. No release can be cut while they are.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | the four leaf schematics |
| `spice/` | `yeltia.spice`, the top level with the estimated wire loads used by the leaf benches |
| `layout/` | the Magic scripts of the drawn cell and the script of its picture |
| `benches/` | one ngspice deck per bench |
| `yeltia/` | `model.py`, the model; `blocks.py`, the model bench; `measure.py`, the bench measurements; `merge.py`, the finger merge |
| `signoff/` | the locked limits, `yeltia.toml`, `yeltia_cross.toml`, `yeltia_layout.toml` and `pending` |
| `tests/` | pytest cases, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its generator `datasheet.py` with its generated tables, plots and THD sweep; the design review table; the design failure notes; the layout picture |
