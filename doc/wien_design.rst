Oscillator design
=================

This page describes the first half of ``wien_osc`` as it stands on the schematic: the transconductor ``wien_amp``, the resistor arms ``wien_res`` and the capacitor arms ``wien_cap``, their hand sizing, and the three AC benches that judge them with ``bias_gen`` at every corner and temperature. The regulator, the clock buffer and the whole oscillator follow in the next steps, and no layout of these three cells is drawn yet.

Transconductor
--------------

Each half of ``wien_amp`` is a stack from the output node ``x`` down to a tail sink. The input device is one device of the pair ``diffpair_osc``, four fingers of 5/0.5 µm of hv nmos with its bulk on ``vss``. Its drain ``d`` is held by a lower cascode and then an upper cascode, and the drain of the upper cascode is the output ``x``, which the drain arm of ``wien_res`` ties to ``vdd``. Each cascode is gain-boosted, as in Section IV-D of the Wien-bridge paper. The sources ``sa`` and ``sb`` of the input pair are joined by the degeneration ``Rs`` and by the bridge, both in ``wien_res`` but for the switch, so that each half sees half of the effective degeneration ``Reff``.

The tails do not come from ``bias_gen``. A local mirror ``mirror_wien_tail`` of 0.75/1.5 µm fingers sits beside the input pair, with 16 fingers on each source node, and takes its reference from the ``itail`` output of ``bias_gen``. Its 12 µm of drain on each source node is a small part of the node's capacitance, where the 40 fingers of 10/2 µm that ``bias_gen`` used to provide put about 370 fF (finding DR13). The mirror carries about 15 µA a side at every corner of the hand sizing and the same flat slope over temperature as ``bias_gen``, since its ratio does not change with temperature.

The bridge is a 4/0.5 µm hv nmos switch between two ``rppd`` segments of 8 units. The switch sits at the middle of the bridge branch, which is the differential signal's virtual ground, so that with its gate fully on its own resistance is small beside the segments and the start-up gain is set by resistors (finding DR14). In regulation the switch is partly on and still gives continuous control of ``Reff``. It carries no DC current, so the regulator changes the AC gain without moving the operating point.

Both gain boosters are fully differential. Each is a ``diffpair_wien_boost_pair`` of 2/1 µm fingers on a tail of 2 µA from ``mirror_wien_boost_tail``, with pmos loads from ``mirror_wien_boost_load_low`` or ``mirror_wien_boost_load_high``. The common mode of each booster is set by a third nmos on the pair's tail node, which takes current from the pair when the sensed nodes sit low and returns it through the diode of the pmos load mirror. The lower booster senses ``da`` and ``db`` against ``vbn``, and its common-mode device is a 1/4 µm nmos in strong inversion, weaker than the pair, so that ``d`` settles about 0.2 V below ``vbn`` and the input device keeps its saturation voltage at the peak of its source. The upper booster senses ``ca`` and ``cb`` against ``cref``, which ``bias_gen`` sets about 0.25 V above ``vbn``, with a common-mode device equal to one device of its pair. Each booster output carries an 11 fF ``cap_cmim`` to ``vss``, which cuts the peaking of the boosted cascodes near 300 MHz from about 40% to about 10%.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ga``, ``gb``
     - input
     - gates of the input pair, the nodes ``n`` of the networks
   * - ``xa``, ``xb``
     - output
     - output currents into the drain arms, the nodes ``x``
   * - ``sa``, ``sb``
     - inout
     - sources of the input pair and the tail sinks, joined by ``Rs`` in ``wien_res``
   * - ``ba``, ``bb``
     - inout
     - ends of the bridge switch, joined to ``sa`` and ``sb`` by the bridge segments in ``wien_res``
   * - ``bridge``
     - input
     - gate of the bridge switch, from the regulator
   * - ``vbn``
     - input
     - gate bias of the lower booster's common-mode device, from ``bias_gen``
   * - ``cref``
     - input
     - common-mode reference of the upper booster, from ``bias_gen``
   * - ``itail``
     - input
     - reference current of 3 µA into the three diode fingers of the local mirrors
   * - ``vdd``
     - supply
     - booster loads
   * - ``vss``
     - ground
     - sources, bulks, rings, dummies and the capacitors' bottom plates

.. list-table::
   :header-rows: 1

   * - Block
     - Cell or kit device
     - Devices, w/l per finger (µm)
     - Fingers
   * - input pair
     - ``diffpair_osc``
     - hv nmos, 5/0.5
     - 4 per device, 4 dummies
   * - tail sinks
     - ``mirror_wien_tail``
     - hv nmos, 0.75/1.5
     - 2 reference, 16 per tail
   * - booster tails
     - ``mirror_wien_boost_tail``
     - hv nmos, 0.75/1.5
     - 1 reference, 2 per booster
   * - lower cascodes
     - ``diffpair_wien_cascode_low``
     - hv nmos, 3/0.5
     - 2 per device
   * - upper cascodes
     - ``diffpair_wien_cascode_high``
     - hv nmos, 4/0.5
     - 2 per device
   * - booster pairs
     - ``diffpair_wien_boost_pair``, twice
     - hv nmos, 2/1
     - 2 per device
   * - booster loads
     - ``mirror_wien_boost_load_low``, ``mirror_wien_boost_load_high``
     - hv pmos, 1/2 and 2/2
     - 2 per branch
   * - common-mode devices
     - kit ``sg13_hv_nmos``
     - 1/4 (lower), 2/1 (upper)
     - 1 and 2
   * - bridge switch
     - kit ``sg13_hv_nmos``
     - 4/0.5
     - 1
   * - booster compensation
     - kit ``cap_cmim``
     - 2.6 × 2.6
     - 4

The schematic ``blocks/wien/wien_amp.sch`` was drawn by placing each coordinate. Half a runs down the left of the cell symbols and half b down the right, each booster sits beside the cascodes it serves, and the bias mirrors lie at the bottom. The twelve inner nets of the stacks and boosters carry wire labels, so that the benches can name them. ``tests/test_wien_amp.py`` checks the netlist's ports, instances and finger counts, and compares its operating point at tt and 27 °C with the designer's prototype deck within 5 mV.

Network
-------

``wien_res`` places the set ``resarray_wien``: two rows of 3-square ``rppd`` units of w 0.5 µm in a substrate ring. Strings 1 and 3 are the drain arms from ``xa`` and ``xb`` to ``vdd``, and strings 2 and 4 the parallel arms from ``na`` and ``nb`` to ``vbn``, each 42 units and two ``rsil`` units of 0.5/10 µm, as in ``resarray_osc``. String 5 is ``Rs`` from ``sa`` to ``sb``, 26 units, and strings 6 and 7 the bridge segments from ``sa`` to ``ba`` and from ``sb`` to ``bb``, 8 units each. Since ``Rs`` and the segments are units of the same array as the arms, ``G R`` does not move with the resistor corner beyond what ``gm`` adds.

``wien_cap`` places ``caparray_osc``. Groups 1 and 3 are the series arms of ten 6.6 µm units, with their top plates on ``xa`` and ``xb`` and their bottom plates on ``na`` and ``nb``. Groups 2 and 4 are the parallel arms of eight units and two 5.36 µm trim units, with their top plates on ``na`` and ``nb`` and their bottom plates on ``vss``. The trim is set again from the schematic's device capacitances in the next step.

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Description
   * - ``wien_res``
     - ``vdd``, ``vbn``
     - far ends of the drain arms and of the parallel arms
   * -
     - ``xa``, ``xb``, ``na``, ``nb``
     - output nodes and gate nodes, the near ends of the arms
   * -
     - ``sa``, ``sb``, ``ba``, ``bb``
     - ends of ``Rs`` and of the bridge segments
   * -
     - ``vss``
     - substrate, ring and dummies
   * - ``wien_cap``
     - ``xa``, ``xb``
     - top plates of the series arms
   * -
     - ``na``, ``nb``
     - bottom plates of the series arms and top plates of the parallel arms
   * -
     - ``vss``
     - bottom plates of the parallel arms, substrate, ring and dummies

The drain arms measure 38.18 kΩ on the schematic at tt and 27 °C, and an extraction of an earlier one-row version of the array added about 1.7 kΩ of wiring, about 4.5%. The far end of each string runs along its row to the port column, so the long tracks were put on ``vdd``, ``vbn``, ``sb``, ``ba`` and ``bb``. In that one-row version the extraction put 96.5 fF of wiring on ``sb`` against 12 fF on ``sa``, and a two-row trial with 24 units of ``Rs`` put 54 fF on ``sb``, more than the source-node limit alone and unequal between the halves. The layout of ``wien_res`` must bring these ends out at the array's edge before the source-node row is judged on the layout.

Hand sizing
-----------

``make sizing`` runs ``blocks/wien/sizing.tcl``, which starts its own operating-point and AC runs of the transconductor with kit devices at the five corners and at -40, 27 and 125 °C. Its boosters are ideal amplifiers of 40 dB with one pole at 1 MHz, and its tail reference is an ideal 2 µA, so that the table shows the devices and resistors alone. The levels ``s``, ``vbn``, ``d`` and ``c`` follow the rules written in the script. The table below is an extract of ``build/sizing/table.txt`` from the run of ``make sizing`` on the committed script.

.. list-table::
   :header-rows: 1

   * - Row
     - tt, 27 °C
     - ss, -40 °C
     - ff, -40 °C
     - ff, 125 °C
   * - ``R`` (kΩ)
     - 38.18
     - 41.38
     - 34.98
     - 35.07
   * - ``Reff/2`` with the bridge on (kΩ)
     - 4.55
     - 4.92
     - 4.16
     - 4.19
   * - tail (µA)
     - 15.13
     - 14.85
     - 15.02
     - 15.43
   * - ``gm``, ``gmb`` (µS)
     - 276.7, 57.6
     - 317.7, 63.8
     - 330.0, 63.9
     - 225.6, 50.8
   * - ``gm R``, ``gm Rs/2``
     - 10.56, 3.24
     - 13.15, 4.04
     - 11.54, 3.55
     - 7.91, 2.42
   * - ``G R`` with the bridge off
     - 2.180
     - 2.296
     - 2.241
     - 2.012
   * - ``GR/3`` with the bridge on
     - 1.394
     - 1.523
     - 1.457
     - 1.217
   * - AC current peak over tail
     - 0.639
     - 0.600
     - 0.702
     - 0.682
   * - ``rout/R`` at 100 kHz
     - 2.5e8
     - 2.4e8
     - 5.0e7
     - 5.2e7
   * - phase at 6 MHz (°)
     - -0.358
     - -0.268
     - -0.319
     - -0.480
   * - sink ``Vds`` at the trough (V)
     - 0.301
     - 0.301
     - 0.301
     - 0.325
   * - input device, lower and upper cascode headroom (V)
     - 0.557, 0.505, 0.502
     - 0.667, 0.313, 0.311
     - 0.543, 0.725, 0.723
     - 0.417, 0.683, 0.680
   * - source node (fF)
     - 18.1
     - 17.4
     - 16.6
     - 19.0

All 15 points meet the targets of the plan's hand-sizing table with these exceptions of wording. ``G R`` with the bridge off is at most 2.296 (ss, -40 °C). ``GR/3`` with the bridge fully on lies between 1.217 (ff, 125 °C) and 1.523 (ss, -40 °C), so the start-up band holds at every point, with 1.4% of margin at its low end. The current peak stays at or under 0.702 of the tail. The phase at 6 MHz spreads over 0.212° in all, more than the 0.15° that the plan gives for the spread, but it lies within 0.123° of its value at tt and 27 °C, which is what the trim leaves and what the row ``amp_phase`` judges.

The start-up band was centred with the unit counts of ``Rs`` and the segments. The generator of ``resarray`` centres each string only with an even count in two rows, so the choice was among even counts. In the designer's prototype deck with 8-unit segments, 24 units of ``Rs`` put ``G R`` with the bridge off at 2.43, past its 2.4. With 6-unit segments and 28 units of ``Rs`` the start-up gain reached 1.68 at ss and -40 °C, past 1.6.

Source nodes
------------

Finding DR13 measured the lead that the capacitance on the source nodes gives the transconductance at 6 MHz, and its change over temperature. With the degeneration, a capacitance ``Cs`` on each source node leads by about ``omega Cs Reff/2``, and the regulation lowers ``Reff`` at 125 °C, where ``gm`` is lowest, so the lead falls as the temperature rises. In the designer's prototype deck with the earlier large sinks, 20 fF more on each source node moved the phase at tt by +0.25° at -40 °C and by +0.18° at 125 °C. The 40-finger sinks of the earlier ``bias_gen`` would have put about 370 fF there. The local mirror puts about 8 fF, and ``nodecap`` reads 12.3 to 17.9 fF in all on each source node.

Benches on the schematic
------------------------

``signoff/wien.toml`` lists ``bias_gen`` with its signed-off layout and the three oscillator cells with no layout yet, so that its rows are judged on their schematic netlists as the items ``ROW/schematic``. The decks are in ``bench/``, their post scripts in ``spec/``, and the data files and figures are described in ``doc/ac_benches.rst``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Analysis
     - Figures
   * - ``ampphase``
     - ``wien_amp``, ``wien_res``, ``bias_gen``
     - gates driven in antiphase around ``vbn``, outputs held by 1 F through 0 V sources that read the currents, the bridge gate set by bisection to ``G R = 3`` at the run's corner and temperature, then AC from 5.9 to 6.1 MHz
     - ``phase_deg``, ``g_us``
   * - ``loopgain``
     - ``wien_amp``, ``wien_res``, ``wien_cap``, ``bias_gen``
     - each gate driven from the other half's network node through a 0 V source that carries the test signal in antiphase, so that the loop stays closed at DC and each node keeps its gate load, the bridge fully on, AC from 1 to 30 MHz
     - ``gain``, ``freq_mhz``
   * - ``nodecap``
     - ``wien_amp``, ``wien_res``, ``bias_gen``
     - 1 A and -1 A into the two nodes of a pair at once, with the gates held at AC ground for the source and output nodes, and a second ``wien_res`` alone to give the arms' own admittance, the bridge fully on
     - ``cs_ff``, ``cn_ff``, ``cx_ff``

The rows judged on the schematic are these.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Where
   * - ``startup_gain``
     - ``loopgain.gain``
     - 1.2 to 1.6
     - every corner, -40, 27 and 125 °C
   * - ``amp_phase`` (own)
     - ``ampphase.phase_deg``
     - -0.618° to -0.318°, within 0.15° of -0.468°, its value at tt and 27 °C
     - every corner, -40, 27 and 125 °C
   * - ``source_cap`` (own)
     - ``nodecap.cs_ff``
     - at most 50 fF
     - every corner, -40, 27 and 125 °C

From zero, Newton's method can settle with the bias core off, since the start-up branch of ``bias_gen`` acts only while the supply ramps, and at ss and -40 °C it did. Each deck therefore gives ``.nodeset`` guesses within about 0.1 V of the operating point for the bias core, the stacks, the boosters and the network nodes. ``signoff/wien.toml`` also sets ``rshunt`` of 1 TΩ on every node, 1 pA per volt, which some resistor-string nodes without a DC path at the start of the iteration need.

The figures below come from ``signoff run signoff/wien.toml`` on the committed cells. ``signoff/pending`` lists the rows that need the whole oscillator and the layout item of each row.

.. list-table:: ``loopgain``: ``gain`` and ``freq_mhz`` (MHz)
   :header-rows: 1

   * - Corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 1.515, 6.24
     - 1.406, 6.22
     - 1.258, 6.15
   * - ss
     - 1.485, 5.26
     - 1.379, 5.24
     - 1.236, 5.18
   * - ff
     - 1.549, 7.52
     - 1.436, 7.50
     - 1.287, 7.43
   * - sf
     - 1.508, 6.24
     - 1.399, 6.22
     - 1.254, 6.15
   * - fs
     - 1.521, 6.24
     - 1.411, 6.22
     - 1.263, 6.15

The start-up gain lies between 1.236 (ss, 125 °C) and 1.549 (ff, -40 °C), inside the band at every point. The frequency of the schematic follows the corners of the arms, since nothing has been trimmed yet.

.. list-table:: ``ampphase``: ``phase_deg`` (°), with ``g_us`` at 27 °C
   :header-rows: 1

   * - Corner
     - -40 °C
     - 27 °C
     - 125 °C
     - ``g_us`` (µS)
   * - tt
     - -0.380
     - -0.468
     - -0.613
     - 78.5
   * - ss
     - -0.407
     - -0.503
     - -0.657
     - 72.5
   * - ff
     - -0.351
     - -0.433
     - -0.566
     - 85.8
   * - sf
     - -0.374
     - -0.462
     - -0.606
     - 78.5
   * - fs
     - -0.387
     - -0.476
     - -0.620
     - 78.6

The phase lies within 0.15° of its value at tt and 27 °C at 13 of the 15 points. It misses at ss and 125 °C, 0.190° below, and at fs and 125 °C, 0.152° below, so ``amp_phase/schematic`` stays on ``signoff/pending``. The hand sizing puts its own worst point at 0.123° below. The bench differs from the sizing in two ways that both add lag at 125 °C. The tail current that ``bias_gen`` sets at ss is about 14% below its value at tt, since the sheet resistance of ``rsil`` in its core is 14% higher at that corner, and the real boosters with their compensation are slower than the ideal ones. Copies of the bench's own run folders, with the netlist of ``wien_amp`` edited and the same decks, measured the two. Without the compensation capacitors the deviation at ss and 125 °C is -0.172°. With the local mirror fed from an ideal 2 µA, so that the tails carry 15 µA at every corner, it is -0.118°, and the worst point becomes fs and 125 °C at -0.142°. The miss therefore follows the process spread of the bias current more than the transconductor's own devices.

.. list-table:: ``nodecap`` (fF)
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
   * - ``cs_ff``, each source node
     - 12.3 (ff, 125 °C)
     - 17.9 (sf, -40 °C)
   * - ``cn_ff``, each gate node
     - 22.7 (ss, -40 °C)
     - 25.0 (ff, 125 °C)
   * - ``cx_ff``, each output node
     - 4.9 (ff, 125 °C)
     - 5.3 (ss, -40 °C)

``cx + cn/2`` of the transconductor is at most 17.8 fF on the schematic, against the plan's 25 fF for the whole extracted oscillator.

The start-up gain of the hand sizing at tt and 27 °C, 1.394, lies 0.8% below the bench's 1.406. ``make check-sizing`` repeats that comparison after every sign-off and fails beyond 5% (finding DR2).

Phase spread at 125 °C
~~~~~~~~~~~~~~~~~~~~~~

Three changes were tried to bring the lag at 125 °C within the window. They were run on the designer's prototype deck, which holds the transconductor with kit devices, ideal bias currents and the boosters' compensation, and which is not part of the repository, so each effect below was measured in that deck alone.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Effect
   * - 1
     - tail sinks from 10 fingers of 4/2 µm to 16 fingers of about 0.75/1.5 µm
     - differential source-node capacitance from 36 fF to about 16 fF, spread over the 15 points from 0.385° to about 0.21°
   * - 2
     - cascodes from 8 and 8 µm to 6 and 8 µm, bridge switch from 8 to 4 µm
     - 0.01° to 0.02° less spread
   * - 3
     - booster tails doubled to 4 µA, compensation from 11 to 8 fF, cascodes of 4 and 6 µm
     - deviation at ss and 125 °C from -0.163° to -0.142°

The third change was not taken, since the boosters' extra 4 µA would bring the supply current at ff to about 61 µA, past the 60 µA row, once the regulator and the clock buffer are added. A cascode that shields the tail sink does not fit the headroom: with its gate on ``cref`` it needs a threshold above the input device's gate-source voltage less 0.25 V and a saturation voltage that the source node cannot spare. With ideal tails the deviation falls to -0.106°, so the tail sinks' capacitance remains the largest single term.
