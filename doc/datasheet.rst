======================================================
yeltia: CMUT receive transimpedance amplifier, SKY130
======================================================

yeltia is the receive transimpedance amplifier of one CMUT ultrasound channel, built from
transistors on SKY130 and delivered as one drawn cell, ``yeltia``. It turns the echo current of a
20.7 pF CMUT element into a voltage for the next stage, across the 7.5 to 22.5 MHz band, with two
gain ranges selected by a static pin: 84 dBohm (15.6 kohm) and 78 dBohm (7.8 kohm). Full scale is
25 uApp in high gain and 50 uApp in low gain, each about 390 mVpp at the output. The output drives
200 ohm in parallel with 15 pF through a coupling capacitor. The input noise is at most 16 nArms
over the band.

Every figure in this datasheet names its source: the extracted layout (the drawn cell, extracted
by Magic with its wiring capacitance), the schematic, or the model. Each also names the run that
made it.

Block diagram
=============

::

                 +---------------------- yeltia_feedback ----------------------+
                 |  input-side unit, 20 segments   output-side unit, 22 segments|
                 |  (shorted by the range switch     each unit: poly segments, |
                 |   when GAIN is low)               one MIM capacitor across  |
                 +----+---------------------------------------------------+----+
                      |                                                   | fb
   CMUT 20.7 pF   in  |                  gn                               |        4.7 nF
   + echo current ----+--> yeltia_gain --------> yeltia_buffer ---> out --+-------||---- 200 ohm || 15 pF
                          input device, cascode,  follower in its
                          bleed, PMOS load,       own p-well, class-AB
                          RC shunt on gn          sink driven from gn;
                          (vdd, vss)              on vddo and vsso
                               ^ vbp vbb vcas (RC filtered)  ^ vbn (the sink drive's reference)
                               +-------------- yeltia_bias --+
                               beta multiplier in weak inversion, with start-up

The input device converts the CMUT's voltage into current at the gain node ``gn``. A bleed current
source feeds three quarters of the input device's current into the cascode node, so the PMOS load
carries only a quarter and keeps its saturation at the top of the swing at 1.62 V. A series
resistor and capacitor on ``gn`` keep the loop a single integrator through crossover, and in high
gain they set most of its damping. The follower copies ``gn`` to ``out``, and its sink is driven
from ``gn`` through a high-pass and a PMOS pair, so that it pulls harder on the negative half-wave
and eases off on the positive one. The output stage therefore idles at 1.29 mA on the schematic at tt,
about the load's peak current at ss_cold. The feedback network of two poly units, each with one MIM capacitor
across it, closes the loop from ``fb`` to ``in``. The bias generator is a beta multiplier in weak
inversion, so the input device's transconductance follows 1/R as the feedback resistors do.

The follower and its sink draw from a supply pair of their own, ``vddo`` and ``vsso``, which
carries the load's current. ``vdd`` and ``vss`` feed the bias, the gain stage and the feedback
network, and ``vss`` is the input's reference. Channels that share their supply feeds therefore
return each other's load current through ``vddo`` and ``vsso``, away from the input's reference.

Pins
====

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Function
   * - ``vdd``
     - supply
     - 1.62 to 1.98 V, for the bias, the gain stage and the feedback network
   * - ``vss``
     - supply
     - ground of the bias, the gain stage and the feedback network, the input's reference, and
       the substrate
   * - ``vddo``
     - supply
     - 1.62 to 1.98 V, for the follower and its deep n-well; tie it to the same supply as ``vdd``
   * - ``vsso``
     - supply
     - ground of the follower's sink, which carries the load's current; at the same level as
       ``vss``
   * - ``in``
     - input
     - CMUT element. Its DC level is the input device's gate-source voltage, about 0.56 V at
       typical; couple nothing else to it.
   * - ``out``
     - output
     - to the next stage through a coupling capacitor (the benches use 4.7 nF into 200 ohm and
       15 pF). Its DC level equals that of ``in``.
   * - ``fb``
     - input
     - output-side end of the feedback network. Join it to ``out`` outside the cell; the loop is
       open until you do.
   * - ``gain``
     - input
     - static range select: ``vdd`` for 84 dBohm, ``vss`` for 78 dBohm. Drive it from a source
       with a real edge; the benches use 1 kohm.

The nets ``gn``, ``vbp``, ``vbb``, ``vcas`` and ``vbn`` are labelled in the cell for probing.

Operating conditions
====================

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply ``vdd`` and ``vddo``, equal
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - 0
     - 27
     - 85
     - C
   * - Source: CMUT capacitance
     -
     - 20.7
     -
     - pF
   * - Echo current, high gain
     - 0.0187
     -
     - 25
     - uApp
   * - Echo current, low gain
     - 0.0187
     -
     - 50
     - uApp
   * - Load, through 4.7 nF
     -
     - 200 ohm in parallel with 15 pF
     -
     -

The corners are the specification's: tt at 1.8 V and 27 C; ss with high resistors and capacitors
at 1.62 V, at 0 C and at 85 C; ff with low resistors and capacitors at 1.98 V, at 0 C and at 85 C.

Electrical characteristics
==========================

.. include:: characteristics.rst

Notes on the table:

- Transimpedance, bandwidth, peaking, noise and THD are the ``ac``, ``noise``, ``thd`` and
  ``function`` benches of the specification, on the extracted cell. Peaking is the largest
  transimpedance above its 1 MHz value, and the upper -3 dB frequency is where it falls 3 dB below
  that value.
- Supply ripple is a small signal on one pin at 15 MHz, ``vdd``, ``vddo`` or ``vsso``, with the
  other pins still. The figure is the ripple at ``out`` over the ripple on the pin. The ``vdd``
  figure divided by the transimpedance is the input current that the ripple imitates, comparable
  with the 18.7 nApp minimum echo for 1 mV of ripple. Filter ``vdd`` at the channel.
- The neighbour figures come from two channels on one feed of 0.5 ohm and 1 nH on each of the
  four supply pins, one driven at full scale of its range for ten cycles at 15 MHz. The figure is
  the silent channel's 15 MHz output over the driven one's, over the last eight cycles. With the
  transducers returned to the board's ground, the silent channel's ``vss`` moves against its
  transducer; with them returned to the chip's ``vss`` it does not, which is the better way to
  wire the array.
- THD through the rails is the distortion bench with each supply net's largest pin-to-block
  resistance, computed by the layout script from the drawn straps and via counts (not extracted),
  and 0.5 ohm and 1 nH in series with each pin.
- Overload recovery is the time from the end of ten 15 MHz cycles at four times full scale until
  ``out`` stays within 3.9 mV (1 percent of the 390 mVpp full scale) of its level before the burst.
- The SNR at the minimum echo is the echo's rms current, 18.7 nApp over 2 sqrt 2, against the
  integrated input noise over 7.5 to 22.5 MHz. It is negative: a single minimum echo lies below the
  noise of the band, as it would at the specification's 16 nArms limit (-7.7 dB). The model's and
  the noise bench's figures are both listed.
- The yield is the model's, at 1.62 V, at ss_cold and ss_hot, against every binding row that the
  model computes (see the model section).
- Idle power is from the ``function`` bench's transient after the supply ramp, which the
  specification judges at tt; it is printed at every corner.

Curves
======

.. figure:: plots/transimpedance.png

   Transimpedance against frequency in both ranges at tt, ss_cold and ff_hot, with mismatch off,
   from the ``ac`` bench on the extracted layout, and the model at tt in high gain. The band is
   shaded. Generated by ``doc/datasheet.py plots``.

.. figure:: plots/noise.png

   Input noise density at tt in both ranges: the ``noise`` bench on the extracted layout, and the
   model built from the same cell. Generated by ``doc/datasheet.py plots``.

.. figure:: plots/thd.png

   THD at 15 MHz against the echo's amplitude in both ranges at tt, ss_cold and ff_hot, from the
   ``thd`` bench on the extracted layout with its amplitude scaled, recorded in ``doc/thd_sweep.csv``
   by ``make thd-sweep``. The line is the specification's -30 dB at full scale. Generated by
   ``doc/datasheet.py plots``.

.. figure:: plots/startup.png

   Start-up at tt: the supply ramps from 0 to 1.8 V in 0.1 us, and the supply current less the
   bench capacitor's settles within 2 percent. From the ``startup`` bench on the extracted layout.
   Generated by ``doc/datasheet.py plots``.

.. figure:: layout.png

   The drawn cell, 308 by 252 um, in the PDK's layer colours with the four blocks outlined.
   Generated from the GDS by ``layout/picture.py`` (``make picture``).

The model
=========

``yeltia/model.py`` is the amplifier as three node equations: Kirchhoff's current law at ``in``,
``gn`` and ``out``. The input device's current reaches the gain node through the cascode node's
small delay; the gain node holds its resistance, its capacitance and two series RC branches (the
loop's shaping RC, and the load's gate line, whose filter turns the swing that the load's
gate-drain capacitance puts on ``vbp`` back into load current); the follower drives ``out`` through
its output resistance; the feedback network is Rf with Cf across it, whose zero the loop needs. Two
couplings close the picture: the gain node reaches the input through the cascode's finite gain,
and the follower's gate-source capacitance joins ``gn`` to ``out``. The noise sources are the
gain stage's devices and the bias lines ``vbp``, ``vbb`` and ``vcas`` as currents at ``gn``, and
the feedback network's thermal noise, with the range switch's share, across Zf. The sink's drive
adds a transconductance from ``gn`` to ``out`` behind its coupling high-pass and one pole of its
own.

The ``model`` bench (``python3 -m yeltia.blocks``, a command bench of ``signoff/yeltia.toml``)
makes every parameter at the corner from the extracted cell. It opens the loop at ``fb`` with a
large inductor for the operating point, drives and grounds the labelled nets through large
capacitors, and reads: the input device's transconductance and its phase into the shorted gain
node; the gain node's admittance, fitted to its five elements; the follower's output resistance and
gate-source capacitance; the follower's gain and the sink drive's transconductance, fitted together
from 0.1 to 100 MHz; the input's admittance; the network's transfer admittance
and its capacitance at ``fb``; the noise at ``gn`` and on the bias lines by ``.noise``. No device is
named, because the extracted cell is flat. The model is then compared with the closed loop of the
same netlist at 15 MHz, which the specification holds within 0.5 dB. At 1.62 V the bench also runs
20 mismatch samples of the same block runs with fixed seeds. A model sample is the nominal
parameters plus a random mix of the samples' deviations, so each parameter keeps its measured sigma
and its correlation with the others and with the other range. 1000 such samples are judged against
the binding rows that the model computes: transimpedance, step, bandwidth, peaking and phase margin
in both ranges, the high-gain noise, and the mismatch shift of the transimpedance. The noise
densities are kept at their nominal values in the samples.

.. include:: model_corners.rst

Where the model departs from the transistors:

- Its noise reads about 3 percent higher than the ``noise`` bench. The input device's noise enters
  the cascode node, not the gain node, and its small return to the input through the input
  device's gate-drain capacitance is not in the model.
- The input device, the load and the bleed share the gain stage's measured noise in proportion to
  their transconductances, as channel thermal noise with one excess factor does; flicker noise, a
  few percent of the band's total, is shared the same way.
- The noise of the follower, of its sink and of the sink's drive is not in the model.
- The input admittance is read at 15 MHz and held constant over frequency.

Layout
======

The whole amplifier is one cell drawn by ``layout/yeltia.tcl`` with the kit's device generators in
Magic: the bias generator at the bottom, the gain stage and the buffer above it, the feedback
network at the top. The input device is two arrays of 80 fingers with end dummies; the bias mirrors
are common-centroid; the two feedback units are interdigitated segment by segment with end dummies;
the follower sits in its own p-well over deep n-well, tied to ``vddo``, and the sink's PMOS pair in
an n-well of its own. The supplies are straps on metal5 across the cell with metal4 branches and
via arrays down to each block. The layout script computes each supply net's resistance from its pin
to each block from the drawn squares and via cuts: at most 0.236 ohm on ``vdd``, 0.181 on ``vss``,
0.357 on ``vddo`` and 0.500 on ``vsso``. ``signoff/yeltia_layout.toml`` runs DRC in Magic and
KLayout and the LVS match, and holds the cell's area (77,519 um2 in the run at f740560) within the
300 by 300 um planned for it.

Logic
=====

yeltia has no clocked or synthesised logic. ``gain`` is a static pin, buffered and inverted by
transistors inside the feedback network. The specification's logic bench, OpenROAD flow and logic
fault therefore do not apply.

What was not run
================

- No antenna or density check, and no wire resistance: the extraction is capacitance only. The
  rails bench's supply resistances are computed from the drawn geometry instead, and the
  resistance inside each block, below its metal3 supply pins, is not counted.
- No gate resistance in ``.noise``.
- THD, the echo burst, supply ripple and overload recovery are not run at the crossed corners of
  ``signoff/yeltia_cross.toml``, and not under mismatch.
- No noise of the range switch's gate line, and no supply ripple through ``gain``.
- Supply rejection on ``vdd`` in both ranges and the neighbour's pickup in high gain miss their
  rows (``signoff/pending``); the README gives the figures.
