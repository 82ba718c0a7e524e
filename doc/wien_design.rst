Oscillator design
=================

This page describes ``wien_osc`` as it stands on the schematic: the transconductor ``wien_amp``, the resistor arms ``wien_res`` and the capacitor arms ``wien_cap``, their hand sizing and the three AC benches that judge them, then the amplitude regulator ``wien_reg``, the clock buffer ``wien_buf``, the top cell and the ``osc`` bench, the benches of temperature, supply, mismatch, start-up and phase noise, all with ``bias_gen`` at every corner and temperature. No layout of the oscillator's own cells is drawn yet. With the extracted ``resarray_wien`` and ``caparray_osc`` in place of their schematics, the frequency at tt lies below its row ``freq_tt`` and the rows ``rc_deviation`` and ``tempco`` fail.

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

``wien_res`` places the set ``resarray_wien``: two rows of ``rppd`` units of 0.5/1.515 µm, about 3 squares, in a substrate ring. Strings 1 and 3 are the drain arms from ``xa`` and ``xb`` to ``vdd``, and strings 2 and 4 the parallel arms from ``na`` and ``nb`` to ``vbn``, each 42 units. The arms first held two ``rsil`` units of 0.5/10 µm as well, as in ``resarray_osc``. The oscillator study of the resistor temperature study found the lowest temperature coefficient of the frequency without them, and the units grew from 1.5 to 1.515 µm to keep each arm at 38.2 kΩ. String 5 is ``Rs`` from ``sa`` to ``sb``, 26 units, and strings 6 and 7 the bridge segments from ``sa`` to ``ba`` and from ``sb`` to ``bb``, 8 units each. Since ``Rs`` and the segments are units of the same array as the arms, ``G R`` does not move with the resistor corner beyond what ``gm`` adds.

``wien_cap`` places ``caparray_osc``. Groups 1 and 3 are the series arms of ten 6.6 µm units, with their top plates on ``xa`` and ``xb`` and their bottom plates on ``na`` and ``nb``. Groups 2 and 4 are the parallel arms of eight units and two 4.68 µm trim units, with their top plates on ``na`` and ``nb`` and their bottom plates on ``vss``. The section Trim below gives how the trim size was found.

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

``signoff/wien.toml`` lists ``bias_gen`` with its signed-off layout and the oscillator's cells with no layout yet, so that its rows are judged on their schematic netlists as the items ``ROW/schematic``. The decks are in ``bench/``, their post scripts in ``spec/``, and the data files and figures are described in ``doc/ac_benches.rst``.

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

The figures below come from ``signoff run signoff/wien.toml`` on the committed cells, the run of the ``osc`` tables below. ``signoff/pending`` lists the layout item of each row.

.. list-table:: ``loopgain``: ``gain`` and ``freq_mhz`` (MHz), with the trim of 4.68 µm and the arms without ``rsil``
   :header-rows: 1

   * - Corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 1.527, 6.34
     - 1.415, 6.32
     - 1.264, 6.27
   * - ss
     - 1.497, 5.34
     - 1.388, 5.33
     - 1.242, 5.28
   * - ff
     - 1.562, 7.64
     - 1.446, 7.63
     - 1.293, 7.57
   * - sf
     - 1.521, 6.34
     - 1.409, 6.33
     - 1.260, 6.27
   * - fs
     - 1.533, 6.34
     - 1.420, 6.32
     - 1.269, 6.27

The start-up gain lies between 1.242 (ss, 125 °C) and 1.562 (ff, -40 °C), inside the band at every point. The frequency of the open loop follows the corners of the arms.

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
     - -0.614
     - 78.5
   * - ss
     - -0.407
     - -0.503
     - -0.658
     - 72.5
   * - ff
     - -0.351
     - -0.433
     - -0.566
     - 85.9
   * - sf
     - -0.374
     - -0.462
     - -0.607
     - 78.5
   * - fs
     - -0.387
     - -0.476
     - -0.621
     - 78.5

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

``cx + cn/2`` of the transconductor is at most 17.4 fF on the schematic, against the plan's 25 fF for the whole extracted oscillator.

The start-up gain of the hand sizing at tt and 27 °C, 1.394, lies 1.5% below the bench's 1.415. Before the trim of the parallel arms was set, the bench gave 1.406. ``make check-sizing`` repeats that comparison after every sign-off and fails beyond 5% (finding DR2).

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

Amplitude regulator
-------------------

``wien_reg`` follows Section V of the Wien-bridge paper. Two peak detectors compare the peaks of ``outp`` and ``outn`` with a reference from a replica of the output branch, and their current discharges the integrator on the bridge gate, against a small pull-up current, so that the bridge settles where the peaks just reach the reference.

The replica is string 1 of ``resarray_reg``, 24 ``rppd`` units of 0.5/20 µm from ``vdd`` to ``vrep``, which carries the current of one finger of the tail sink, 0.75/1.5 µm with its gate on the tail mirror's line ``itail``. It therefore drops a fixed fraction of ``I_tail R``, so the amplitude follows the tail current and the arms, and the ratio of the current peak to the tail stays put (finding DR3). A pmos of 2/1 µm, diode-connected from ``vrep`` to ``vpk``, carries the current of a 0.5/10 µm sink on the same line and sets the gates of the detectors and of the pull-up a threshold below ``vrep``.

Each detector is a pmos of 1/1 µm with its source on an output, its gate on ``vpk`` and its drain on an nmos diode of 0.5/2 µm. The pull-down of 2/2 µm mirrors the detectors' current four times over and reaches the bridge gate through ``xlimit``, an nmos of 2/2.5 µm with its gate on ``itail``, which limits the discharge to about 1.1 µA at tt and 27 °C with the detector diode driven hard, where finding DR23 found 7.9 to 12.7 µA in a burst without it. The pull-up is a third pmos of 1/1 µm from ``vrep`` with its gate on ``vpk``, which carries what a detector would carry with its source at ``vrep``. In regulation the detectors' average current is a quarter of the pull-up's, which puts the peaks of ``x`` near ``vrep``. The bridge gate is the integrator node. String 2 of ``resarray_reg``, 18 units, about 185 kΩ, runs from the bridge gate to the port ``integrator``, and ``caparray_reg``, four units of 17.5 µm, about 1.84 pF, ties that node to ``vdd``, so the string is the proportional path in series with the integrator. While the limited discharge flows, the bridge gate sits below the integrator by its drop across the string, and that drop lets go when the peaks fall back. A 12 µm ``cap_cmim`` of about 0.22 pF from the bridge gate to ``vdd`` takes the ripple of the detectors' pulses.

Both capacitors return to ``vdd``, so at power-up the bridge gate rises with the supply and the oscillator starts at the high-gain end (finding DR11). The oscillation grows during the ramp and clips at 1.6 to 2.1 V differential. The detectors then pull as hard as ``xlimit`` lets them. In runs of the ``startup`` deck outside the repository at 19 corner points, the integrator slewed down at 0.15 to 0.27 V/µs, and the envelope stayed clipped until the bridge gate neared its regulated level, 7 to 14 µs after the ramp. When the peaks fall, the drop across string 2 lets go and the envelope settles from above without undershoot. The section Start-up gives the figures of the bench.

The first design had no ``xlimit`` and 6 units in string 2. During the first burst its detectors, mirrored four times, pulled 8 to 13 µA and dragged the bridge gate down by up to 0.4 V within a microsecond. At the same time ``vbn`` stood 0.1 to 0.3 V above its settled value, because the ramp pushes the gate nodes up through the series capacitors and ``vbn`` relaxes through the replica's string with a time constant of 1.5 to 2 µs. The higher source nodes take gate drive from the bridge switch, so the loop gain fell below one, and the envelope collapsed to 24 mV at ss and -40 °C in the ``startup`` bench (finding DR18), and to under 1 µV in runs at crossing corners. With the discharge capped, the integrator is still high while ``vbn`` settles, and the burst charge no longer decides the start.

.. list-table:: ports of ``wien_reg``
   :header-rows: 1

   * - Port
     - Description
   * - ``xa``, ``xb``
     - outputs of the transconductor, the sources of the peak detectors
   * - ``bridge``
     - the bridge gate, the integrator's output
   * - ``integrator``
     - the node between the zero string and the integration capacitor, which the ``osc`` bench presets
   * - ``itail``
     - the tail mirror's gate line from ``bias_gen`` and ``wien_amp``, which biases the replica and the threshold
   * - ``vdd``, ``vss``
     - supply and substrate

``bias_gen``'s output ``ireg`` is left open in ``wien_osc``. A diode for it would draw its 3 µA, and at ff, 3.6 V and -40 °C that would put the supply current at about 61 µA, past the 60 µA row. The replica takes its current from the tail line instead, which also follows the tails more closely than a separate output. The open ``ireg`` output carries no current, and the next revision of ``bias_gen`` can drop it.

Clock buffer
------------

``wien_buf`` squares the two outputs into ``clk``. An nmos pair of 1/0.5 µm senses ``xa`` and ``xb`` with its sources on ``iclk``, the 1.5 µA sink of ``bias_gen``, into pmos diodes of 1/1 µm. A pmos mirror from the b diode pulls the node ``o`` up, and a second pmos mirror from the a diode feeds an nmos diode whose mirror pulls ``o`` down, so that ``o`` swings from rail to rail with the pair's current. Three inverters follow: 0.5/1 µm, 0.5/0.5 µm and a driver of 1/0.5 µm nmos and 2/0.5 µm pmos into the 50 fF of ``clk``. Each input adds the gate of one 1/0.5 µm device to ``cx``. The pair was first drawn at 2/1 µm, which put ``cx + cn/2`` at up to 25.4 fF in ``nodecap_osc``, past the 25 fF row, and the smaller pair brought it to 20.5 fF at most.

The buffer alone, driven with a 0.55 V differential sine at 7.4 MHz at ff, 3.6 V and -40 °C, drew 6.3 µA on average, of which 1.8 µA is the tail, 1.3 µA the load and most of the rest the crossing current of the first inverter while ``o`` slews. A keeper across the first inverter cut this to 2.8 µA but held ``o`` against the mirrors at ff, so ``clk`` stopped, and a Schmitt trigger in its place drew 10 to 12 µA. These trials ran on scratch decks outside the repository.

``wien_reg.sch`` and ``wien_buf.sch`` are written by ``blocks/wien/stubs.py`` from its device tables, each device in a column with a labelled stub on every pin, and ``tests/test_wien_osc.py`` holds the committed files equal to its output.

Oscillator
----------

``blocks/wien/wien_osc.sch`` places the five cells and ``bias_gen``. The transconductor sits in the middle, the arms mirrored beside it so that their output and gate pins face it, and the capacitors below. The outputs run as wires from ``wien_amp`` to both arrays, and the gate nodes ``na`` and ``nb`` run from the arrays below the transconductor and back to the gates of the other half, where the two wires cross. Supplies and bias lines are labels.

.. list-table:: ports of ``wien_osc``
   :header-rows: 1

   * - Port
     - Description
   * - ``vdd``, ``vss``
     - supply, 3.0 to 3.6 V, and substrate
   * - ``outp``, ``outn``
     - the output nodes ``x`` of the two halves, for monitoring only, at most 1 fF of load each
   * - ``clk``
     - CMOS clock at ``vdd``, 50 fF load

Every net that a bench presets or probes has a name in the top cell: ``na``, ``nb``, ``sa``, ``sb``, ``ba``, ``bb``, ``bridge``, ``integrator``, ``itail``, ``vbn``, ``cref`` and ``iclk`` (finding DR10). ``build/spice/wien_osc.spice`` holds the top cell with the netlists of its cells appended.

Trim
----

The parallel arms carry two trim units each. With the 5.36 µm units of the first step, ``signoff sim signoff/wien.toml osc --schematic --corner tt`` gave ``rc_dev_pct`` of -1.96% at 27 °C. The frequency goes as the inverse square root of the parallel arm's capacitance with the node's own, about 643 fF, so 1.96% needs about 25 fF less. Each trim unit was made 12.6 fF smaller with the kit's 1.5 fF/µm² and 40 aF/µm, which gave 4.52 µm and -0.05%. The smaller input pair of the clock buffer then took about 5 fF off each output and moved the frequency to +0.34%, and units of 4.68 µm, 33.60 fF, brought it to 0.00% at tt and 27 °C in ``signoff run signoff/wien.toml``. This size holds on the schematic only. On the extracted network arrays a re-trim alone does not recentre the oscillator, since the trim moves every corner and temperature together and leaves the spread of ``rc_dev_pct`` and the temperature coefficient that the arrays add.

The osc bench
-------------

``bench/osc.sp`` places ``wien_osc`` with 50 fF on ``clk`` and ramps the supply in 1 µs with every node at 0 V, since an operating point alone can settle with the bias core off at ss and -40 °C. Two switches hold the bridge gate and ``integrator`` at a preset until 6 µs: 1.245 V at 3.0 V, 1.24 V at 3.3 V and 1.165 V at 3.6 V, about 0.02 V above the highest settled bridge gate of the corners at each supply, read from 25 µs runs of the ``startup`` deck outside the repository. The deck knows the supply and the temperature but not the corner, and at 3.3 V the settled gate lies 0.04 V lower at fs than at sf. A preset by supply and temperature would gain nothing over this, since in the same runs the settled gate moved by at most 0.026 V over temperature at every corner. The release stays at 6 µs although the tail currents settle 1.85 µs after the ramp: ``vbn`` is still 0.1 to 0.2 V high at 3 µs, and a release then left ``amp_drift_pct`` at -1.4% to -8.8% in the window from 9 to 13.6 µs. A 20 ns current of 2 µA into ``na`` then starts the oscillation, which grows at once and which the regulator pulls down within a few microseconds. ``wrdata`` keeps the record from 14 to 18.6 µs, which holds at least 21 rising edges of ``clk`` at the slowest corner. The largest step is 2.5 ns, which reads the frequency 0.025% lower than 2 ns at tt and 27 °C and 0.018% lower at ss and 125 °C, with the other figures within 0.2% of theirs but ``amp_drift_pct``, which moved from -0.72% to -0.65% at ss and 125 °C and from -0.10% to -0.13% at tt. Separate copies of ``wien_res`` and ``wien_cap``, with both halves joined, give the arms' DC resistances and the series arm's capacitance at 6 MHz at the run's corner and temperature, and one finger of the tail sink at the oscillator's own gate line gives the model's saturation voltage at the end of the run.

``spec/osc.py`` reads ``osc.dat`` and the values that the deck prints into ``run.log``. Its window is the last 20 cycles of ``clk``, bounded by 21 rising crossings of ``vdd/2``. ``clk`` switches from rail to rail within one time step, so its crossings scatter by up to a step, which is up to 0.08% on 20 cycles. The cycles are therefore counted on ``clk`` and timed on the outputs, which cross zero slowly. In one run at tt and 27 °C, windows of 20 cycles that started at 10, 11, 12, 13 and 14 µs gave frequencies spread over 0.03% when timed on ``clk``, and over 0.005% when timed on the outputs, which is the amplitude still settling.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``freq_mhz``
     - cycles over their span, timed on the rising zero crossings of ``outp - outn`` inside the window. No value unless ``clk`` comes within 10% of ``vdd`` of both rails in every cycle and every period lies within 25% of their median (case R2.1).
   * - ``rc_dev_pct``
     - deviation of ``freq_mhz`` from ``1/(2 pi sqrt(Rs_arm Rp_arm) Cs_arm)``
   * - ``amp_vpk``
     - half the peak-to-peak of ``outp - outn`` in the window, or over the whole record when there is no window
   * - ``amp_drift_pct``
     - change of the amplitude from the window's first cycle to its last, over their mean (finding DR12)
   * - ``idd_ua``
     - mean supply current over the window, bias, regulator and buffer included
   * - ``ratio_peak_tail``
     - half the peak-to-peak over the mean of each half's drain current, ``(vdd - x)/Rs_arm - Cs_arm d(x - n)/dt``, the larger half (finding DR3)
   * - ``tail_vds_min_v``
     - the least of ``sa`` and ``sb`` in the window, the sinks' drain-source voltage
   * - ``tail_vdsat_v``, ``tail_margin_v``
     - the sink's saturation voltage from the model, and ``tail_vds_min_v`` less it (findings DR8 and DR15)

The drain current leaves out the small currents of the regulator and the buffer at ``x`` and the node's own capacitance, about 4% of the series arm's. A log in which ngspice reports ``IC on non-existent node`` fails the run (finding DR10), and so does a missing, truncated or garbled file. A figure that cannot be computed is left out, which fails its row, and the others are still printed with exit status 0, so that a dead oscillator fails the amplitude row by its small value. ``tests/test_osc.py`` holds each limit just inside and just past on synthetic waveforms, and the worst half and the lower sink in both orders. ``tests/test_osc_arms.py`` compares ``f_RC`` at tt with ``1/(2 pi R C)`` from the arms' unit values, 38.177 kΩ by the resistor study's formula and 663.96 fF from the kit's area and perimeter terms, 6.2787 MHz, within 0.5%.

``bench/nodecap_osc.sp`` is ``nodecap`` with the regulator and the buffer on the outputs, as the top cell joins them, and both decks include the probes, the AC runs and the data file from ``bench/nodecap_measure.inc``, and with ``iclk`` feeding the buffer and ``ireg`` left open, as in ``wien_osc``. It leaves out ``wien_cap``, whose admittance is the arms' own, and the top cell adds only wires, which the schematic does not have. ``spec/nodecap.py`` prints ``load_ff``, ``cx + cn/2`` of each half, wherever both the gate and the output nodes are measured (finding DR16). The extracted top cell must be measured again in the last step.

The rows on the schematic are these.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Where
   * - ``freq_tt``
     - ``osc.freq_mhz``
     - 5.7 to 6.3 MHz
     - tt, 27 °C
   * - ``rc_deviation``
     - ``osc.rc_dev_pct``
     - -2% to 2%
     - every corner, -40, 27 and 125 °C
   * - ``supply_current``
     - ``osc.idd_ua``
     - at most 60 µA
     - every corner, -40, 27 and 125 °C
   * - ``amplitude``
     - ``osc.amp_vpk``
     - 0.4 to 0.8 V
     - every corner, -40, 27 and 125 °C
   * - ``node_cap`` (own)
     - ``nodecap_osc.load_ff``
     - at most 25 fF
     - every corner, -40, 27 and 125 °C
   * - ``ratio_peak_tail`` (own)
     - ``osc.ratio_peak_tail``
     - at most 0.75
     - every corner, -40, 27 and 125 °C
   * - ``tail_headroom`` (own)
     - ``osc.tail_vds_min_v``
     - at least 0.3 V, the plan's sink headroom at the trough
     - every corner, -40, 27 and 125 °C
   * - ``tail_saturation`` (own)
     - ``osc.tail_margin_v``
     - at least 0 V
     - every corner, -40, 27 and 125 °C
   * - ``amp_drift`` (own)
     - ``osc.amp_drift_pct``
     - -1% to 1%
     - every corner, -40, 27 and 125 °C

Three faults are run against these rows, each a patch that ``tests/faults/`` holds and that says in its first lines that it is a deliberate test bug.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
     - Seen at tt and 27 °C
   * - ``half_cap_array``
     - halves the full units of both parallel arms of ``caparray_osc``
     - ``spec:freq_tt``
     - 8.19 MHz
   * - ``regulator_open``
     - ties the bridge gate of ``wien_amp`` to ``vss`` in ``wien_osc`` and leaves the regulator's output open
     - ``spec:freq_tt``
     - the oscillator does not start, no frequency, ``amp_vpk`` of 3.4 nV
   * - ``regulator_open_sense``
     - ties the peak detectors' sources to their gates, so that they draw nothing and the pull-up holds the bridge gate high
     - ``spec:tempco``
     - the pair alone limits ``amp_vpk`` at 0.914 V at tt, and the frequency rises with temperature, ``tc_ppm`` of 454 ppm/°C

Both regulator faults are judged on ``amplitude``, as the specification asks for a patch that opens the regulator's feedback. ``regulator_open`` ties the bridge gate to ``vss``, and the dead oscillator prints its small amplitude, 1.5 to 6.1 nV at the 15 points of ``signoff run signoff/wien.toml --only faults``. ``regulator_open_sense`` cuts the detectors, the pull-up holds the bridge gate high and the pair alone limits the amplitude, to 0.78 to 1.07 V in the same run, above 0.8 V at every point but ss and 125 °C. The plan's ``regulator_open_sense`` held the detectors' inputs at the replica level. In this regulator that would make each detector draw as much as the pull-up and drive the bridge gate to the low-gain end, so the patch holds them where they draw nothing, which gives the full gain that the fault is meant to show. Without the 1 TΩ shunt of ``signoff/wien.toml`` the run under ``regulator_open_sense`` at ff and 125 °C stopped on a time step too small 17.2 µs into the run, so the shunt stays. The layout of ``wien_osc`` is not drawn yet, so the patches hold the schematics alone. The figures below come from ``signoff run signoff/wien.toml`` in the CI run named in the section Run time, in which every row above holds at all 15 points.

.. list-table:: ``osc`` on the schematic: frequency (MHz), ``rc_dev_pct`` (%), ``amp_vpk`` (V), ``idd_ua`` (µA)
   :header-rows: 1

   * - Corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 6.296, +0.45, 0.554, 46.9
     - 6.281, +0.07, 0.539, 46.1
     - 6.228, -0.43, 0.524, 46.1
   * - ss
     - 5.312, +0.89, 0.508, 39.4
     - 5.297, +0.54, 0.500, 39.2
     - 5.249, +0.11, 0.490, 39.4
   * - ff
     - 7.579, -0.10, 0.622, 57.5
     - 7.566, -0.51, 0.596, 55.8
     - 7.508, -1.09, 0.574, 55.7
   * - sf
     - 6.298, +0.49, 0.555, 46.9
     - 6.283, +0.10, 0.539, 46.2
     - 6.231, -0.39, 0.524, 46.0
   * - fs
     - 6.294, +0.42, 0.553, 46.9
     - 6.279, +0.04, 0.539, 46.3
     - 6.226, -0.47, 0.524, 46.1

.. list-table:: ``osc`` on the schematic: ``ratio_peak_tail``, ``tail_vds_min_v`` (V), ``tail_margin_v`` (V), ``amp_drift_pct`` (%)
   :header-rows: 1

   * - Corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 0.634, 0.359, 0.221, -0.18
     - 0.626, 0.355, 0.181, -0.18
     - 0.605, 0.358, 0.133, -0.27
   * - ss
     - 0.633, 0.348, 0.214, -0.54
     - 0.625, 0.346, 0.177, -0.53
     - 0.605, 0.350, 0.131, -0.91
   * - ff
     - 0.641, 0.376, 0.231, -0.07
     - 0.632, 0.369, 0.188, -0.05
     - 0.610, 0.372, 0.138, +0.00
   * - sf
     - 0.636, 0.362, 0.223, -0.11
     - 0.627, 0.358, 0.183, -0.13
     - 0.606, 0.362, 0.135, -0.30
   * - fs
     - 0.632, 0.356, 0.218, -0.16
     - 0.625, 0.352, 0.178, -0.17
     - 0.604, 0.355, 0.131, -0.27

The amplitude still falls slowly through the window at most points, most at ss and 125 °C, where it loses 0.91% over the 20 cycles against the own row's 1%.

.. list-table:: ``nodecap_osc`` on the schematic: ``load_ff``, ``cx + cn/2`` of the larger half (fF)
   :header-rows: 1

   * - Corner
     - -40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 19.9
     - 19.9
     - 20.2
   * - ss
     - 19.7
     - 19.8
     - 20.0
   * - ff
     - 20.0
     - 20.1
     - 20.4
   * - sf
     - 19.7
     - 19.8
     - 20.1
   * - fs
     - 20.0
     - 20.1
     - 20.3

The gate node carries 22.7 to 25.0 fF and the output node 7.9 to 8.4 fF, of which about 3 fF are the regulator's detectors and the buffer's input.

Temperature, supply and mismatch
--------------------------------

``tempco``, ``line`` and ``mc`` run the oscillator in the short form of ``osc``. The supply ramps in 1 µs and the preset, 1.225 V as in ``osc`` at 3.3 V, is released at 3 µs, since at tt every output of ``bias_gen`` lies within its band 1.14 µs after the ramp at the latest (``ramp`` bench on the page of the bias block). The kick is that of ``osc``. ``bench/osc_core.inc`` holds the oscillator, its clock load, the preset switches and the kick for all four benches, and each deck sets the supply, the preset and the release. The frequency follows the amplitude while the regulator settles. In four runs of 30 µs at tt, at -20 and 27 °C with presets of 1.19 and 1.225 V, the frequency over 20 cycles that start 8 µs after the kick lay within 45 ppm of the frequency over 20 cycles that start at 26 µs, and within 15 ppm from 10 µs after the kick. From 4 µs after the kick it lay up to 0.38% away, where the oscillation with the lower preset was still growing. The records of ``tempco`` and ``line`` therefore run from 12 to 15.8 µs, and that of ``mc`` from 9 to 12.8 µs.

``bench/tempco.sp`` repeats the run at -20, 0, 27, 50 and 85 °C in one deck. It sets each temperature with ``option temp``, which the kit's models follow as they follow ``.temp``. Runs with ``.temp 85`` and ``.temp -20`` in place of the loop gave the same frequencies to ten digits. ``spec/tempco.py`` takes the frequency of each record as ``osc`` does and prints ``freq_mhz_m20`` to ``freq_mhz_85`` and ``tc_ppm``, the box coefficient from -20 to 85 °C about the value at 27 °C from ``spec/boxtc.py``. It also refuses a log whose last five analyses did not run at the five temperatures in order.

``bench/line.sp`` repeats the run at 3.0, 3.3 and 3.6 V, each set with ``alterparam`` and ``reset``. ``spec/line.py`` refuses a record whose supply does not end within 1 mV of its file's supply, and prints ``freq_mhz_3v0``, ``freq_mhz_3v3``, ``freq_mhz_3v6`` and ``ppm_per_v``, the change from 3.0 to 3.6 V over 0.6 V and the frequency at 3.3 V.

``bench/mc.sp`` is one mismatch sample, and ``signoff`` turns on the kit's mismatch models for the row's 40 samples. Its largest step is 4 ns. Against 2 ns it lowers the frequency by about 0.13% at tt, the same in every sample, which leaves sigma/mean as it is. ``spec/mc.py`` prints ``freq_mhz``. ``make mc`` runs the row with 500 samples through ``signoff sim`` and ``spec/mc_report.py`` writes ``build/mc/report.rst`` and ``build/mc/histogram.svg`` from the samples' logs. It refuses a sample without exactly one positive ``freq_mhz`` and a gap in the sample numbers.

The kit's mismatch models of ``rppd`` draw the number of standard deviations of each unit as ``gauss(1, 1, 1)``, with a mean of one rather than zero, so every unit sits one standard deviation of its local spread high on average. The mean frequency of the samples is therefore about 1% below the plain tt run, while their spread is that of the local mismatch. The row judges sigma over the mean and is not moved by this.

A lacking frequency in any of the three posts is left out with its reason, which fails the row, and the run still exits 0, as in ``osc``. A missing, empty, truncated or garbled record fails the run. ``tests/test_tempco.py``, ``tests/test_line.py``, ``tests/test_mc.py``, ``tests/test_mc_report.py`` and ``tests/test_frequency.py`` hold these cases on synthetic records, with the largest sample at either end of the temperature window and the slope of either sign.

The figures below come from ``signoff run signoff/wien.toml`` on the committed cells, the same run as the ``osc`` tables above, and from ``make mc``.

.. list-table:: ``tempco`` at tt on the schematic
   :header-rows: 1

   * - Temperature
     - -20 °C
     - 0 °C
     - 27 °C
     - 50 °C
     - 85 °C
   * - frequency (MHz)
     - 6.29800
     - 6.29392
     - 6.28534
     - 6.27577
     - 6.25734

``tc_ppm`` is 61.6 ppm/°C, within the 200 ppm/°C of ``tempco`` and the 100 ppm/°C of ``tempco_stretch``. The frequency falls faster as the temperature rises, by 32 ppm/°C between -20 and 0 °C and by 84 ppm/°C between 50 and 85 °C. The arms' own slope is small, so most of this comes from the rest of the oscillator. The choice of the arms is in the oscillator study of the resistor temperature study.

``line`` gives 6.28280, 6.28534 and 6.28795 MHz at 3.0, 3.3 and 3.6 V at tt and 27 °C, so ``ppm_per_v`` is +1368 ppm/V, 0.08% over the supply range.

The 40 samples of ``mismatch_sigma`` give sigma/mean of 0.152%, against 1%. ``make mc`` with 500 samples gives 0.172%, a mean of 6.2209 MHz and samples from 6.1833 to 6.2481 MHz. Its report and histogram are in ``doc/mc``. A hand estimate from the resistor rows of ``prims`` agrees. Their hand sigma of 0.47% for the ratio of two arms gives 0.33% for one arm, each half's frequency moves by half the root sum of its two resistor arms' spreads, 0.24%, and the two halves average to 0.17%. The capacitor arms add about 0.03% in the same way, which leaves the total at 0.17%.

Start-up
--------

``bench/startup.sp`` places ``wien_osc`` with 50 fF on ``clk``, ramps the supply from 0 V to ``vdd`` in 1 µs and runs 40 µs from 0 V on every node. Nothing is preset, so the regulator starts from wherever the power-up leaves it. ``wrdata`` writes ``clk``, ``outp``, ``outn``, ``vdd``, the bridge gate and ``integrator`` to ``startup.dat``.

A current pulse into ``na`` at the end of the ramp carries the kT/C noise charge of that node, sqrt(kTC) = 52 aC for the 664 fF of the series arm at 27 °C, about 79 µV. It is 1 nA for 51 ns. It keeps the start from resting on the netlist being slightly asymmetric, which a simulator needs before a differential oscillation can grow. The schematic turned out to be asymmetric enough without it. About 0.5 µV of differential voltage is present within the first 0.1 µs, and the oscillation grows from it while the supply still ramps. With and without the pulse, ``t90_us`` agreed within 0.001 µs at tt and 27 °C and at ff and -40 °C in plain ngspice runs at a 2 ns step.

``spec/startup.py`` bounds the cycles by the rising crossings of ``clk`` through ``vdd/2``. The amplitude of a cycle is half the peak-to-peak of ``outp - outn`` within it, with each extreme refined by a parabola through the three samples around it. The window is the last 20 µs of the record.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``started``
     - 1 when, in the window, ``clk`` comes within 10% of ``vdd`` of both rails in every cycle and misses none, as for ``osc.freq_mhz``, every cycle amplitude lies within 0.4 to 0.8 V, and the greatest and least cycle amplitudes differ by less than 2% of their mean. Otherwise 0, with the reason on stderr.
   * - ``t90_us``
     - time from the start of the ramp to the start of the first cycle from which every later cycle reaches 90% of ``amp_vpk`` and lasts within 25% of the window's median period. Printed only when ``started`` is 1.
   * - ``amp_vpk``
     - mean cycle amplitude in the window
   * - ``peak_spread_pct``
     - greatest less least cycle amplitude in the window, over their mean
   * - ``clk_swing_min_v``
     - least peak-to-peak of ``clk`` in a cycle of the window
   * - ``settle_us``
     - time from the start of the ramp to the end of the last cycle whose amplitude lies more than 1% from ``amp_vpk`` or that lasts more than 25% off the window's median period, or to the first rise of ``clk`` when no cycle does, printed only when ``started`` is 1 (finding DR22).
   * - ``envelope_min_ratio``
     - least envelope of ``outp - outn`` after its first peak, over ``amp_vpk``, where the envelope at each sample is the largest ``|outp - outn|`` from that sample to one median period of the window later, local maxima refined by a parabola, and the first peak is the first value, from the first above half of ``amp_vpk`` on, that is greater than the next; without such a peak no value is printed.

The own row ``envelope_min_ratio`` asks for ``startup.envelope_min_ratio`` of at least 0.3 at every corner, -40 and 125 °C.

The period condition on ``t90_us`` is there because ``clk`` can stop toggling while the outputs grow, and one long cycle then spans the whole growth. At ss and 125 °C such a first cycle lasts 379 ns and would put ``t90_us`` at 0.76 µs in place of 1.13 µs. ``clk_swing_min_v`` can exceed ``vdd``, since ``clk`` overshoots each rail by 0.15 to 0.28 V at edges shorter than one step, and it is a check on the rail band rather than a measure of the overshoot.

The script exits 1 with no figure on a missing, empty, truncated or garbled file and on a record that ends before 40 µs, which is what a run that ngspice stops early leaves. An oscillator that does not start prints ``started = 0`` and exits 0. ``tests/test_startup.py`` holds each limit just inside and just past on synthetic waveforms, the least and greatest amplitude, the least swing and the last unsettled cycle in both orders, a missed cycle, a dead oscillator, a start that has not settled by the end, and damaged files.

The largest step is 3 ns. It was first chosen against runs at 2 ns at tt and 27 °C, ss and 125 °C, and ff and -40 °C, on the arms that still held ``rsil``, where a step passed when ``started`` was the same and ``t90_us`` lay within 0.1 µs.

.. list-table:: ``t90_us`` (µs) by largest step, plain ngspice runs of the deck with the arms of 2 ``rsil`` units
   :header-rows: 1

   * - Largest step
     - tt, 27 °C
     - ss, 125 °C
     - ff, -40 °C
   * - 2 ns
     - 3.102
     - 1.135
     - 2.255
   * - 2.5 ns
     - 3.101
     - 1.135
     - 2.257
   * - 3 ns
     - 3.104
     - 1.135
     - 2.399
   * - 4 ns
     - 3.102
     - 1.136
     - stopped at 1.02 µs on a time step too small

At ff and -40 °C the first burst reaches 1.96 V and the oscillation then falls to about 20 mV before it grows again. At 3 ns ``clk`` stopped for one cycle there and ``t90_us`` moved by one cycle, and at 4 ns the run stopped during the burst, so 2.5 ns was taken first. To keep CI within its time, 3 ns was then run at all ten points of the row on the committed arms with ``signoff sim``. It gave the same ``started`` and ``t90_us`` within 0.003 µs of the 2.5 ns runs at every point, ff and -40 °C included, and it took 11% less time.

The figures below come from ``signoff run signoff/wien.toml`` in the 2-core run of commit 955b0d5 named in the section Run time. The last column is ``envelope_min_ratio`` of the first regulator, from ``signoff sim signoff/wien.toml startup --schematic`` on commit aeeb967.

.. list-table:: ``startup`` on the schematic
   :header-rows: 1

   * - Corner
     - Temperature
     - ``started``
     - ``t90_us`` (µs)
     - ``settle_us`` (µs)
     - ``amp_vpk`` (V)
     - ``peak_spread_pct`` (%)
     - ``envelope_min_ratio``
     - ``envelope_min_ratio`` before
   * - tt
     - -40 °C
     - 1
     - 0.77
     - 12.4
     - 0.553
     - 0.040
     - 0.9998
     - 0.148
   * - tt
     - 125 °C
     - 1
     - 0.87
     - 13.1
     - 0.522
     - 0.033
     - 0.9999
     - 1.000
   * - ss
     - -40 °C
     - 1
     - 0.89
     - 14.2
     - 0.505
     - 0.075
     - 0.9998
     - 0.047
   * - ss
     - 125 °C
     - 1
     - 1.01
     - 15.5
     - 0.485
     - 0.141
     - 0.9996
     - 0.9999
   * - ff
     - -40 °C
     - 1
     - 1.08
     - 10.4
     - 0.622
     - 0.032
     - 0.9999
     - 0.020
   * - ff
     - 125 °C
     - 1
     - 0.77
     - 10.7
     - 0.574
     - 0.027
     - 0.9999
     - 0.9999
   * - sf
     - -40 °C
     - 1
     - 0.88
     - 12.3
     - 0.554
     - 0.035
     - 0.9999
     - 0.0001
   * - sf
     - 125 °C
     - 1
     - 0.99
     - 13.1
     - 0.523
     - 0.039
     - 0.9999
     - 1.000
   * - fs
     - -40 °C
     - 1
     - 0.94
     - 12.6
     - 0.552
     - 0.021
     - 0.9999
     - 0.9999
   * - fs
     - 125 °C
     - 1
     - 0.84
     - 13.1
     - 0.522
     - 0.045
     - 0.9998
     - 0.9999

``startup_ok`` and ``envelope_min_ratio`` hold at all ten points, and ``startup_time`` as well. The oscillation starts during the ramp and clips, and the limited discharge brings the bridge gate down to its regulated level, as the section Amplitude regulator describes. The envelope then settles from above and never falls below 0.9997 of the settled amplitude, where the first regulator let it fall to 0.0001 at sf and -40 °C. ``t90_us`` is under 1.1 µs at every point, since the clipped first burst already lies above 90% of the settled amplitude. The slowest settling within 1%, 15.5 µs at ss and 125 °C, sets the record length of 40 µs.

Phase noise
-----------

The phase noise of ``wien_osc`` comes from two kinds of source, as in Section VI of the Wien-bridge paper. The transconductor puts a noise current on each output node ``x``, and each of the four arms carries the thermal noise current ``4kT/R``. The network filters each source through its resonance, so that near the carrier the density of the differential output falls as the square of the offset. Equation (22) of the paper sums the sources. The transconductor's output current and the drain arm pass through ``|H_n2|^2`` of equation (21), the parallel arm through ``|H_n1|^2`` of equation (20), and each source is counted once for each half. The paper's transconductor has the input device's flicker and channel noise and the degeneration's thermal noise, equations (17) to (19). ``wien_amp`` also has tail sinks on the source nodes, cascodes and boosters, and their noise is part of what the bench measures.

The single-sideband phase noise is taken as ``L = S_v / A^2``, with ``S_v`` the one-sided density of ``outp - outn`` at the offset and ``A`` the carrier's peak differential amplitude. Half of the noise power near the carrier is phase noise and half is amplitude noise, which the regulator holds down and the zero crossings do not see. The phase part at both sidebands gives ``S_phi = 2 S_v / A^2``, and ``L`` is half of ``S_phi``.

``bench/pnoise.sp`` runs at tt only. A transient holds no device noise, so the deck first measures the noise and then places it in the oscillator as ``trnoise`` sources. The netlist is read twice, the measuring circuit first and, after ``alterparam`` and ``reset``, the oscillator alone.

The measuring circuit is a copy of ``wien_amp`` with its own ``bias_gen`` and ``wien_res``, biased as in ``ampphase``. The gates are driven around ``vbn``, the bridge gate is set by bisection to ``G R = 3`` at 6 MHz, and each output is held at AC ground by 1 F through a 0 V source. The drain arms reach the outputs through 1 kH, which is a short at DC and keeps the arms' own noise out of the measured current above about 1 kHz. A current-controlled source turns the differential output current into a voltage of 1 V/A, and ``.noise`` sweeps it from 1 kHz to 100 MHz. The deck fits the density as ``white + flicker / f`` through its values at 1 kHz and 6.31 MHz and writes the sweep into ``amplifier.dat``. A separate ``wien_res`` gives the arms' resistance at the run's temperature, as in ``osc``.

The oscillator starts as in ``osc`` from ``bench/osc_core.inc`` and runs to 66 µs, 60 µs after the release. One ``trnoise`` current source between ``outp`` and ``outn`` carries a quarter of the differential density, white and 1/f parts, and one source across each arm carries ``4kT/R``. White ``trnoise`` of rms ``NA`` sampled every ``NT`` has the one-sided density ``2 NA^2 NT``, and its 1/f part of amplitude ``NAMP`` has ``NAMP^2 / (pi f)``. ``tests/test_pnoise.py`` checks both at the deck's ``NT`` with a source into 1 Ω and a periodogram. ``NT`` is 10 ns. The interpolation between the samples leaves the noise 2.6% low at 6.3 MHz and half at 32 MHz. ``wrdata`` keeps ``outp`` and ``outn`` from 14 µs in ``pnoise.dat``.

``spec/pnoise.py`` finds every zero crossing of ``outp - outn``, both edges, fits a straight line through the crossing times and takes each crossing's deviation from it as the jitter. The periodogram of the first differences of the phase gives ``S_phi``, and ``L = S_phi / 2``. The bins from 50 kHz to 1 MHz are each scaled to 100 kHz by the 1/f² law and averaged. The 52 µs record gives 49 bins there, and 400 synthetic random walks of that length gave the figure a standard deviation of 0.6 dB. A missing, empty, truncated or garbled file fails the run. A half period more than 25% from the median, or fewer than 20 bins in the band, leaves ``pn_100k_dbc`` without a value.

.. list-table::
   :header-rows: 1

   * - Figure
     - Printed by
     - Definition
   * - ``white_a2_hz``, ``flicker_a2``
     - deck
     - white density and 1/f coefficient of each half's output current, half of the differential fit
   * - ``gm_us``, ``gmb_us``, ``g_us``
     - deck
     - the input device's four fingers at the copy's operating point, and ``G`` at 6 MHz
   * - ``rs_arm_kohm``, ``rp_arm_kohm``, ``temp_k``
     - deck
     - drain and parallel arm resistance and the temperature of the run
   * - ``pn_100k_dbc``
     - post
     - ``L`` at 100 kHz from the jitter, the stretch row ``phase_noise``
   * - ``hand_100k_dbc``
     - post
     - equation (22) with the values above, the 1/f coefficient in place of the paper's flicker term
   * - ``freq_mhz``, ``amp_vpk``, ``jitter_ps``
     - post
     - frequency from the fitted half period, carrier peak as √2 times the rms of ``outp - outn``, and rms of the jitter

``make check-noise`` runs ``spec/noise_check.py`` after the sign-off. It reads the last sign-off's run in ``build/signoff/wien/spec/pnoise/tt/`` and fails when it is missing. It checks the deck's fit against ``amplifier.dat`` within 10% from 1 kHz to 20 MHz, then compares each term of equation (22) at 100 kHz with the density that the bench gave the same source, and the sum with the transient's figure. A term passes when the two lie strictly within a factor of two, 3.01 dB. A failing comparison whose key is listed on ``signoff/pending`` under ``miss:noise:`` is printed as a miss and does not fail the step.

The figures below come from one run of the bench at tt and 27 °C on the schematic netlists, ``signoff sim`` with the bench's entry, on the cells of commit caecb42, which are the cells of the ``osc`` tables.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - bridge gate, ``G``
     - 1.1549 V, 78.51 µS
   * - ``gm``, ``gmb`` of the input device
     - 277.0 µS, 56.8 µS
   * - ``Rdeg`` from ``G = gm / (1 + (gm + gmb) Rdeg)``
     - 7.57 kΩ
   * - drain and parallel arm
     - 38.19 kΩ, 38.19 kΩ at 300.15 K
   * - white density of each half
     - 2.48e-24 A²/Hz
   * - 1/f coefficient of each half, corner
     - 5.78e-19 A², 233 kHz
   * - departure of the sweep from the fit, 1 kHz to 20 MHz
     - at most 1.1%
   * - frequency, carrier peak
     - 6.286 MHz, 0.537 V
   * - ``pn_100k_dbc``
     - -97.5 dBc/Hz
   * - ``hand_100k_dbc``
     - -93.7 dBc/Hz

The stretch row ``phase_noise`` asks for at most -110 dBc/Hz and is unmet by 12.5 dB. The plan expected it unmet, at about -104 dBc/Hz from the paper's figure of merit.

A ``.noise`` run of the same copy with the contribution of each device, outside the bench and on the cells of commit 8204c17, divides the white density at 10 MHz into about 44% from the tail sinks, 34% from ``Rs`` and the bridge segments, 11% from the bridge switch and 11% from the input pair. At 1 kHz the tail sinks give about 59% of the flicker noise and the input pair 41%. The paper's transconductor has no noise source on its source node but the degeneration, so equations (17) and (19) give 1.37e-24 A²/Hz, and the measured white density is 1.81 times that.

The table compares each term at 100 kHz. The bench's density is what the deck gave the ``trnoise`` source. The last column comes from study runs of the same deck on the same cells with only that source on and a record of 292 µs, outside CI.

.. list-table:: terms of equation (22) at 100 kHz (dBc/Hz), with ``A`` = 0.537 V and ``f0`` = 6.286 MHz
   :header-rows: 1

   * - Term
     - Equation (22) by hand
     - Bench's density through equation (22)
     - Transient with that source alone
   * - flicker
     - -95.4, from the .noise fit
     - -95.4
     - -113.6
   * - amplifier white
     - -101.7, equations (17) and (19)
     - -99.1
     - -99.0
   * - drain arms
     - -106.6
     - -106.6
     - -106.5
   * - parallel arms
     - -103.6
     - -103.6
     - -103.5
   * - total
     - -93.7
     - -93.7
     - -97.5, the bench

Every white term of the transient lies within 0.2 dB of equation (22) with the bench's densities. The flicker term does not. Equation (22) puts the 1/f density at the offset, ``K/f`` at 100 kHz, onto the sidebands of the carrier. In the transient the 1/f current stays at low frequency, and only its density near 6.3 MHz, ``flicker / f0``, reaches the phase. That gives -113.4 dBc/Hz through equation (22), close to the -113.6 seen. Without the flicker term at the offset, equation (22) with the bench's densities gives -97.1 dBc/Hz, against -97.5 from the bench. With it, the hand total lies 3.8 dB above the bench's figure, so the total comparison of ``make check-noise`` fails and is listed as ``miss:noise:total``. Whether the input devices and tail sinks turn their flicker noise into phase noise near the carrier is not shown by this bench, since that would need the noise inside the devices, modulated by the signal.

Timing errors of the transient itself add a floor. The deck with every amplitude at zero and the same ``NT``, so with the same breakpoints, gave -129.0 dBc/Hz by the same estimator on the same cells, 31.5 dB below the figure, so the densities are not scaled up. On the cells of commit 8204c17, whose arms still held ``rsil``, the bench gave -97.4 dBc/Hz as it stands, and -97.7 dBc/Hz at ``NT`` = 10 ns and -98.1 dBc/Hz at 2 ns with every density 100 times larger and the 20 dB taken out. The oscillator therefore stays linear in its noise, and ``NT`` does not move the figure beyond the estimator's spread. A run of 292 µs on those cells gave -97.4 dBc/Hz and shows the 1/f² law from 50 kHz to about 3 MHz.

``trnoise`` takes no seed in this ngspice. Runs of a small deck drew different noise with ``.option seed``, with ``rndseed`` set in ``.spiceinit`` and with ``setseed``, so each run of the bench draws new noise, against the project's rule of fixed seeds. Four runs of the deck on the same cells gave -98.1, -98.4, -98.2 and -97.5 dBc/Hz. ``trrandom`` repeats with the seed but has no 1/f form. The figure is a stretch row and gates nothing, and ``make check-noise`` notes rather than fails a listed comparison that passes in one run.

``trnoise`` sets a breakpoint at every sample, and ngspice cuts its step after each one, so the transient averages 1.16 ns per step where ``osc`` takes about 1.8 ns. A run took 4 min 18 s to 4 min 59 s on one core of the shared machine. With ``NT`` at 2 ns it took 11 min.

Regulator loop
--------------

The loop runs from the detectors' average discharge through the bridge gate and the oscillator's envelope back to the peaks. For small signals the limit device is a cascode on the pull-down, and the loop is

.. math::

   L(s) = D \, Z(s) \frac{k A \omega_0 / 2}{s + c A \omega_0 / 2}

with ``D`` the detectors' gain, the change of the average discharge per volt of the differential amplitude ``A``, and ``Z`` the string in series with the integrator, both beside the ripple capacitor. ``k`` is the bridge's slope ``d(G R)/d(gate)`` and ``c`` the compression ``-d(G R)/d(A)``, so the envelope grows at ``(G R - 3) omega0 / 2`` and its pole lies at ``c A omega0 / 2``. The string of 18 units puts the zero at about 465 kHz, and above it the loop crosses unity near ``D R k A omega0 / 2``.

A current step into ``integrator`` reaches the bridge gate through the string, so the envelope answers it with

.. math::

   \frac{\Delta A(s)}{I(s)} = \frac{1}{D} \, \frac{L(s)}{1 + L(s)} \, \frac{1}{1 + s R C}

and settles at ``I / D``. The zero of the loop does not appear in this response, and when the loop is fast the response follows the string and the integrator alone.

Sizing of the loop
~~~~~~~~~~~~~~~~~~

``make sizing`` adds the regulator's rows to its table. It runs the replica, the threshold and the pull-up at the tail current of the hand sizing with the bridge gate held at the value that gives ``G R = 3``, for the pull-up current, and measures the string and both capacitors. Two figures of the loop are measured rather than taken from small-signal slopes.

* The detectors' gain ``D``. A transient drives copies of the detectors, the diode, the pull-down and the limit with sines of 0.22 to 0.32 V a side about the level of ``x``, with their drain held at the bridge gate. The regulated amplitude is where the average discharge meets the pull-up, and ``D`` is the slope there, taken between the two amplitudes that bracket it with the discharge exponential between them. The former figure, ``I_u gm/Id`` of the threshold device, is printed beside it.
* The bridge's slope ``k`` at the regulated swing. The fundamental of the output current is taken from transients with the gates driven at the regulated swing and the bridge gate 10 mV either side of its regulated value. At the regulated swing ``k`` is 7.70/V at tt and 27 °C, against 8.94/V from the AC sweep, since the sources' swing modulates the bridge switch.

The compression comes from the same transients at 0.9 and 1.1 times the swing. The script then integrates the closed loop's response to a step into ``integrator`` over 8 µs in 1 ns steps and prints its overshoot and its settling time, the end of the last excursion outside 10% of the final change, as the bench reads them.

The burst-charge rows follow finding DR23. While the first burst of a ramp start lasts, the limit holds the discharge, the integrator slews down at ``S``, and the bridge gate sits below it by the proportional release ``Vp``, the net discharge times the string. The envelope peaks when the bridge gate passes its regulated level and falls back to the regulated amplitude in ``T = sqrt(4 ln(B / A) / (k omega0 S))``, with ``B`` the burst's 0.95 V a side. The integrator then lies ``U = S T - Vp`` below its level, and a negative ``U`` means that the release has already brought the bridge gate above it. While the pull-up restores a positive ``U`` the envelope falls by a further ``k omega0 U^2 C / (4 I_u)``, so ``U`` may reach ``sqrt(4 ln(1 / 0.3) I_u / (C k omega0))`` before the envelope drops below 0.3 of its settled value, the bound of the row ``envelope_min_ratio``. The discharge in the burst is the average through the limit with the detectors driven at 0.95 V a side, their peaks held at ``vdd``, the most the outputs reach. The limit alone, with the detector diode driven by 20 µA, is printed beside it.

The table below is an extract of ``build/sizing/table.txt`` from the run of ``make sizing`` on the committed script.

.. list-table::
   :header-rows: 1

   * - Row
     - tt, 27 °C
     - ss, -40 °C
     - ff, 125 °C
   * - ``d(G R)/d(gate)``, AC and at the regulated swing (1/V)
     - 8.94, 7.70
     - 12.75, 10.22
     - 3.82, 3.55
   * - pull-up (nA)
     - 37.4
     - 24.4
     - 51.6
   * - regulated amplitude (V)
     - 0.579
     - 0.637
     - 0.511
   * - detectors' gain ``D`` (µA/V)
     - 0.513
     - 0.448
     - 0.566
   * - ``I_u gm/Id`` on the same scale (µA/V)
     - 0.399
     - 0.340
     - 0.408
   * - compression (1/V of one side's swing) and envelope pole (kHz)
     - 0.36, 312
     - -0.03, -32
     - 0.57, 433
   * - zero (kHz)
     - 464.5
     - 388.0
     - 561.5
   * - crossover (kHz) and margin
     - 1146.6, 68.6°
     - 1510.4, 52.1°
     - 526.6, 77.0°
   * - step into ``integrator``, settling (µs) and overshoot
     - 0.82, 0.0%
     - 0.76, 0.0%
     - 1.00, 0.4%
   * - limit, diode driven hard, and discharge in the burst (nA)
     - 1077, 756
     - 812, 571
     - 1318, 907
   * - slew (V/µs) and release (mV)
     - 0.389, 133.1
     - 0.269, 110.3
     - 0.514, 145.6
   * - envelope's fall from the burst (µs)
     - 0.205
     - 0.205
     - 0.276
   * - undershoot ``U`` and its bound (mV)
     - -53.4, 18.3
     - -55.1, 12.2
     - -3.6, 33.4

Over the 15 points the model puts the crossover at 527 to 1510 kHz and the margin at 52° to 78°, below the plan's 60° at 4 points, and the crossover is some 10 to 30 times the plan's 50 kHz. ``U`` is negative at every point, so the release brings the bridge gate back above its level before the envelope has returned, and the bound is met with at least 37.0 mV to spare (ff, 125 °C). At 125 °C the regulator loads each output with at most 50.5 nS, 0.18% of ``1/R``.

The regloop bench
~~~~~~~~~~~~~~~~~

``bench/regloop.sp`` measures the loop on the running oscillator. It starts as ``osc`` does, with the preset released at 3 µs. At 19 µs a current of 2 nA, about 5% of the pull-up, enters ``integrator`` through a 10 ns edge, and at 22.5 µs it leaves again, so one run holds a rising and a falling edge. The first burst moves the bias line ``vbn``, which then settles with a time constant of about 1.9 µs and drags the amplitude with it, so the step waits until 19 µs. Copies of ``resarray_reg``, ``caparray_reg`` and the ripple capacitor give the string, the integrator and the ripple capacitor at the run's corner. ``wrdata`` keeps ``clk``, the outputs, ``vdd`` and the step current from 17 to 26 µs. The largest step is 2.5 ns, and one run took 80 to 90 s on one core of the shared machine.

``spec/regloop.py`` finds the step's edges in the recorded current and takes the amplitude of each cycle of ``clk`` as ``startup`` does, placed at the cycle's middle. The level before the step is the mean of the cycles in the last microsecond before the rising edge, and the final level of each edge the mean of the cycles in the last microsecond before the next edge or the end. It refuses a level of fewer than 4 cycles, an edge whose change has the wrong sign, and an edge whose last microsecond spreads over more than 10% of its change. Each cycle's response is its change from the level before its edge over the edge's final change.

.. list-table:: figures of ``regloop``
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``amp_vpk``
     - amplitude before the step (V)
   * - ``step_na``
     - the step current (nA)
   * - ``rise_change_mv``, ``fall_change_mv``
     - final change of the amplitude at each edge (mV)
   * - ``change_ratio``
     - the falling edge's change over the rising edge's, 1 for a linear loop
   * - ``detector_ua_per_v``
     - ``D``, the step over the mean size of the two changes (µA/V)
   * - ``overshoot_pct``
     - the largest response past 1, in percent, the worse edge
   * - ``settle_us``
     - the end of the last cycle whose response lies more than 10% from 1, after its edge, the worse edge (µs)
   * - ``envelope_gain_khz``, ``envelope_pole_khz``
     - ``k A omega0 / 2`` and ``c A omega0 / 2`` of the fitted loop, over 2 pi (kHz/V, kHz)
   * - ``crossover_khz``, ``phase_margin_deg``
     - crossover and margin of the fitted loop
   * - ``fit_rms_pct``
     - rms misfit of the fitted response, in percent of the change

The fit takes ``L(s)`` above with the measured string and capacitors. The normalised response depends only on the product of ``D`` and the envelope gain and on the envelope pole, so those two are fitted to the responses of both edges at once, on a grid in ``log`` of each that is narrowed around the best point four times. The envelope gain is the fitted product over ``D``. In the run at tt and 27 °C the misfit is 1.28%. Doubling both fitted figures together raises it only to 2.40%, while doubling the product alone raises it to 4.94% and the pole alone to 7.32%, so the response fixes their ratio more closely than their size, and the crossover is known to within some tens of percent.

``make check-sizing`` runs the bench at tt and 27 °C through ``signoff sim signoff/wien.toml regloop --corner tt --schematic``, since no row of the locked limits uses it, and compares the sizing's ``D``, step settling and crossover with its figures. Each must lie from 0.7 to 1.4 times the bench's, which catches a factor of two. The check fails when the run's deck is not the one at tt, 3.3 V and 27 °C, or when its figures are missing or not positive numbers.

.. list-table:: regloop against make sizing; bench from ``signoff sim`` at tt 27 °C and at ss and ff, -40 and 125 °C, on the committed cells
   :header-rows: 1

   * - Point
     - ``D`` (µA/V), bench and sizing
     - settling (µs)
     - crossover (kHz)
     - margin
     - envelope gain (kHz/V)
     - envelope pole (kHz)
   * - tt, 27 °C
     - 0.544, 0.513
     - 1.11, 0.82
     - 951, 1147
     - 82.9°, 68.6°
     - 11337, 13377
     - 574, 312
   * - ss, -40 °C
     - 0.414, 0.448
     - 0.97, 0.76
     - 922, 1510
     - 66.2°, 52.1°
     - 12040, 19532
     - 214, -32
   * - ss, 125 °C
     - 0.580, 0.521
     - 2.09, 1.16
     - 244, 889
     - 82.7°, 75.9°
     - 2085, 9455
     - 332, 375
   * - ff, -40 °C
     - 0.543, 0.432
     - 0.44, 0.59
     - 1756, 1049
     - 54.0°, 61.4°
     - 21799, 14887
     - 0.8, 205
   * - ff, 125 °C
     - 0.650, 0.566
     - 1.25, 1.00
     - 559, 527
     - 96.2°, 77.0°
     - 7434, 5442
     - 873, 433

At tt and 27 °C the sizing lies within the check's band: ``D`` at 0.94 times the bench's, the settling at 0.74 times and the crossover at 1.21 times. The two edges changed the amplitude by +3.633 and -3.722 mV, a ratio of 1.025, and the largest overshoot, 1.5%, is within the cycles' scatter of about 0.01% of the amplitude. At the other corners the ratio lies from 0.999 to 1.084, and at ss, 125 °C, where the loop is slowest, it is 1.198. At ss, 125 °C the bench's envelope gain is a quarter of the sizing's, and its loop crosses at 244 kHz against 889 kHz. The sizing's tail is an ideal 15 µA, where ``bias_gen`` sets about 14% less at ss, so the oscillator regulates at another bridge gate than the sizing, but that cause was not run on its own. At ss, -40 °C the sizing's crossover is 1.64 times the bench's, and at ff, -40 °C 0.60 times, where the fit put the envelope pole at 0.8 kHz, near 0. These misses stay on ``signoff/pending``.

Scratch runs outside the repository, on the deck of ``regloop`` at tt and 27 °C, show where the former model went wrong. With 6 string units that model put the crossover at 375 to 860 kHz, while the ``osc`` runs settle with a time constant of about 2 µs, as a loop near 80 kHz would. The first recorded the bias lines without a step. ``vbn`` fell from 1.227 V at 6 µs to 1.190 V at 16.5 µs, each microsecond's change 0.6 of the one before, which is a time constant of 1.9 µs, and the amplitude followed it with the same time constant. The slow settling is therefore that of the bias line after the burst, and the loop itself settles the small step in 1.1 µs. The former detector gain, ``I_u gm/Id``, is not too large but 22% below the measured ``D``. The second held the bridge gate with a source at 1.163 V, the settled level, and stepped it by 2 mV at 22 µs. The amplitude rose from 0.5271 to 0.5562 V with a time constant of about 0.18 µs, which puts the envelope pole near 880 kHz and the envelope gain near 12.7 MHz/V. The gain agrees with the sizing's 13.4 MHz/V within 5%, but the pole is nearly three times the 312 kHz that the compression of the transconductor alone gives. Two further scratch runs looked for the difference. The sizing's transients with the outputs swung as well as the gates gave the same compression. A deck of the drawn ``wien_amp`` with ``bias_gen`` and ``wien_res``, its gates driven about ``vbn`` at 0.9 and 1.1 times the swing and its bridge gate at 1.163 V, gave 0.42/V against the sizing's 0.36/V, with the outputs held or swung, and a slope of 7.61/V against 7.70/V. The extra compression therefore lies outside the transconductor's response to a sine, and its source was not found. With a pole of 880 kHz the sizing's loop would cross at 896 kHz and settle in 1.26 µs, closer to the bench, but no figure of the sizing stands for that pole.

Deviation budget
----------------

The plan's frequency budget allows ±1.96% in all. On the schematic, after the trim, ``rc_dev_pct`` lies between -1.09% (ff, 125 °C) and +0.89% (ss, -40 °C) in the ``osc`` table above. The runs separate the contributions only partly.

.. list-table::
   :header-rows: 1

   * - Contribution
     - Measured on the schematic
     - Run
     - Plan
   * - temperature at tt, -40 to 125 °C
     - +0.37% to -0.53% about 27 °C
     - ``osc``, tt
     - inside the lines below
   * - resistor and capacitor corner at 27 °C
     - +0.47% at ss, -0.58% at ff
     - ``osc``, ss and ff
     - ±0.41% for the MIM corner on the parasitics
   * - transistor corner at 27 °C
     - +0.03% at sf, -0.04% at fs
     - ``osc``, sf and fs
     - inside the phase line
   * - spread of the transconductor phase
     - 0.306° over 15 points, ±0.40% by ``1.5 dphi``
     - ``ampphase``
     - ±0.4%
   * - conductance of the regulator at ``x``
     - at most 0.18% of ``1/R``, about 0.06% of frequency
     - ``make sizing``
     - ±0.4% with distortion
   * - trim granularity
     - +0.12% at tt, where the trim had set 0.00% before the arms lost ``rsil`` and the frequency was timed on the outputs
     - ``osc``, tt
     - ±0.15%

The corners of ss and ff add to the temperature slope, which is why the extremes sit at ss, -40 °C and ff, 125 °C. The slope at ff, -0.0062%/°C from 27 to 125 °C, is steeper than at tt, -0.0054%/°C. The ``tempco`` row judges the frequency's own slope at tt, arms included, in the section Temperature, supply and mismatch.

Run time
--------

The plan's limit is 60 minutes for ``.ci/run`` on 2 cores, timed under ``taskset -c 0,1`` with a margin of 15%, so about 52 minutes. ``signoff`` uses both cores, so each run's own duration is its single-core time.

A clean clone of commit 955b0d5 beside a copy of ``shared``, run as ``.ci/run`` under ``taskset -c 0,1`` with an empty ``HOME`` and ``CI=true``, took 3,737 s. It exited 2, because ``make check-sizing`` failed on the regulator step's settling, which is now listed as ``miss:sizing:settle_us``. ``signoff`` gave prims OPEN, bias PASS and wien OPEN, and all three faults of ``wien`` were caught.

.. list-table:: steps of that run
   :header-rows: 1

   * - Step
     - Time (s)
   * - build
     - 15
   * - ``make test``
     - 109
   * - ``signoff`` on ``prims``
     - about 143
   * - ``signoff`` on ``bias``
     - about 332
   * - ``signoff`` on ``wien``, spec check
     - 2,094
   * - ``signoff`` on ``wien``, faults
     - 951
   * - ``signoff`` on ``wien``, the rest
     - about 1
   * - ``check-mismatch`` and ``check-sizing`` with its ``regloop`` run
     - 91
   * - total
     - 3,737

That is past the limit. Against the run of commit 2e30fe8 (2,540 s), both regulator faults now run the 15 points of ``amplitude``, 951 s in place of 208 s, ``bias`` gained the ``restart`` bench and the operating points from zero, and ``check-sizing`` runs ``regloop`` once. ``startup`` ends at 40 µs in place of 60 µs, at the slowest settling time of 15.5 µs plus its 20 µs window and a margin. The ``osc`` release stays at 6 µs, for the reason given in the section The osc bench, and a largest step of 3 ns in ``osc`` moved ``amp_drift_pct`` at ss and 125 °C from -0.91% to -1.03%, past its own row, so it stays at 2.5 ns.

The transient benches of ``wien_osc`` (``osc``, ``startup``, ``tempco``, ``line`` and ``mc``) were then put on ngspice's KLU solver with ``.option klu`` in each deck. Runs of the decks of the run folders, one solver against the other on the 8-core machine:

.. list-table:: KLU against the default solver
   :header-rows: 1

   * - Run
     - Default
     - KLU
   * - ``osc``, tt, 27 °C
     - 71.5 s, 6.28093 MHz, ``amp_drift_pct`` -0.184%
     - 57.8 s, 6.28097 MHz, -0.215%
   * - ``osc``, ss, 125 °C
     - 69.4 s, 5.24927 MHz, -0.906%
     - 55.1 s, 5.24928 MHz, -0.916%
   * - ``startup``, ss 125 °C, ff -40 °C, sf -40 °C
     - ``settle_us`` 15.478, 10.374, 12.156
     - 15.478, 10.374, 12.156
   * - ``tempco``, tt
     - ``tc_ppm`` 60.2
     - 60.1
   * - ``mc``, tt, sample 1
     - 6.20819 MHz
     - 6.20875 MHz
   * - ``osc`` under ``regulator_open_sense``, ff, 125 °C
     - completes
     - completes

The default runs of ``osc`` shared the machine with more work than the KLU runs, so the speed-up of about a fifth is an estimate. Applied to the spec check's transients and the faults, it gives about 3,140 s, within 60 minutes but not within the 15% margin. The 2-core time of the commit with KLU was not measured in this step.

Extraction slowdown
~~~~~~~~~~~~~~~~~~~

Steps 4 and 5 run every ``wien`` bench on extracted netlists. The slowdown was measured on what has a layout, ``bias_gen``, and on a scratch ``osc`` deck in which every library cell and ``bias_gen`` were replaced by their extracted netlists, without the wiring of the oscillator's own cells. Each run was ngspice alone on the run folder's deck, one at a time, on the 8-core machine under a load of other work, and the table gives the median.

.. list-table:: run time of extracted against schematic netlists
   :header-rows: 1

   * - Deck
     - Elements, schematic and extracted
     - Schematic (s)
     - Extracted (s)
     - Ratio
   * - ``ramp``, tt, 27 °C, two copies of ``bias_gen``
     - 368, 1,972
     - 2.91
     - 8.45
     - 2.86
   * - ``ramp``, ss, 27 °C
     - 368, 1,972
     - 2.86
     - 9.29
     - 3.00
   * - ``osc``, tt, 27 °C, extracted ``bias_gen`` only
     - 942, 1,744
     - 54.5
     - 55.8
     - 1.08
   * - ``osc``, tt, 27 °C, every library cell and ``bias_gen`` extracted
     - 942, 9,016
     - 54.5
     - 166.4
     - 2.81

The number of time steps hardly changes. The time goes into the matrix factorisation, where the coupling capacitors of the extraction fill in ngspice's sparse matrix, and it follows the matrix's non-zero entries (2.4 to 2.6 times) more closely than the element count. Scaled by 2.3 to 2.9, the single-core minutes of the ``wien`` benches above come to about 150 to 190 after steps 4 and 5, past what 2 cores give in 60 minutes, so those steps must cut run time by more than half. One pair of runs with ngspice's KLU solver (``.options klu``) ran the extracted ``osc`` deck 1.44 times and ``ramp`` 1.65 times faster than the default solver, with the same frequency and a different ``amp_drift_pct`` (-0.183% against -0.127%). It is the first candidate to try in step 4, through ``[spice] options``, once it is compared with the default solver at every corner.

``osc`` and the other benches that place ``wien_osc`` whole take ``bias_gen`` from the schematic netlist of ``wien_osc``, since ``signoff`` extracts only the cells that a deck places by name. ``ampphase``, ``loopgain``, ``nodecap``, ``nodecap_osc`` and ``pnoise`` place ``bias_gen`` themselves and already run its extracted netlist.
