Bias block
==========

``bias_gen`` supplies the bias currents and voltages of ``wien_osc``. Its output ``itail`` feeds a small nmos mirror beside the input pair of the transconductor ``wien_amp``, which sets the two 15 µA tails of the pair and the tails of its gain boosters. ``itail`` stays within a few percent of its 27 °C value from -40 to 125 °C, which the frequency deviation budget of the oscillator needs (finding DR3 of the design review). The block also sets the gate bias ``vbn`` of the input pair from a replica (findings DR8 and DR15), and the reference ``cref`` for the common mode of the upper gain booster. The block uses only 3.3 V devices, ``sg13_hv_nmos``, ``sg13_hv_pmos``, ``rsil`` and ``rppd``. It is built from ten library cells, eight sets of the ``mirror`` generator, one of ``diffpair`` and one of ``resarray``, and holds no device of its own.

Design
------

Core
~~~~

The core is a beta multiplier in weak inversion. The reference device is the two-finger reference of the sink mirror, with its gate and drain on ``nmos_gate`` and its source on ``vss``. The multiplier device has 16 fingers of the same size with its gate on ``nmos_gate`` and its source on the core resistor. The source mirror returns the multiplier's current to ``nmos_gate``, and the loop settles where the voltage across the resistor equals the difference of the two gate-source voltages, ``n UT ln(D)``, with ``D`` the ratio of the current densities.

A mirror set always has a diode-connected reference. The multiplier set therefore carries four reference fingers between ``nmos_gate`` and the resistor, beside its 16 output fingers. They take a quarter of the multiplier's current from ``nmos_gate`` and pass it through the resistor as well. The finger ratio ``K`` of the multiplier to the reference is 8, and the density ratio ``D`` comes to 5.6.

The multiplier's drain is held by a cascode whose gate sits on ``vbn``. Without it the multiplier's drain would follow ``vdd``, and drain-induced barrier lowering would move the core current with the supply and add a supply-dependent offset to the voltage across the resistor. The cascode set also has a one-finger reference, which draws about 6% of the replica current from ``vbn`` into the multiplier's drain.

Temperature
~~~~~~~~~~~

The core current is ``n UT ln(D) / R``. ``UT`` rises by 3333 ppm/°C at 27 °C, and ``rsil`` rises by 3100 ppm/°C with 0.3 ppm/°C², so a resistor of ``rsil`` alone nearly cancels the slope of the numerator. The resistor is therefore all ``rsil``, more than the three quarters that the architecture asks for. ``rppd`` would lower the resistor's slope and tilt the current upwards with temperature. What remains of the slope, together with the curvature, keeps ``itail`` within the ±5% of the row ``tail_temperature`` at every corner, as the results below show.

Outputs
~~~~~~~

The sink mirror copies the reference device into the clock buffer sink ``iclk`` and the pull-down of the start-up. The source mirror copies the core current into ``nmos_gate``, the tail source ``itail``, the regulator source ``ireg`` and the replica branch. ``itail`` feeds the three diode fingers of the local tail mirror in ``wien_amp``, which hold it near 0.8 V. The amplitude regulator takes its replica current from that mirror's gate line and not from ``ireg``, since a diode for ``ireg`` would put the oscillator's supply current past 60 µA at ff, so ``ireg`` stays open in ``wien_osc`` and carries no current. ``doc/wien_design.rst`` gives the figures.

The tails of the input pair and of the gain boosters come from that local mirror, not from ``bias_gen``. The 40-finger sinks of 10/2 µm that the block had for the two tails put about 370 fF on each source node of the input pair, and with the degeneration that capacitance moves the transconductor's phase at 6 MHz by more than the phase allowance over temperature (finding DR13). Small sinks beside the input devices keep the source nodes light, and ``bias_gen`` sends them one reference current.

``vbn`` is the gate voltage of a replica of the input device. The replica carries the 1 µA of its source mirror output at the current density of the input device at 15 µA, and its source sits on 18 ``rppd`` units to ``vss``. ``vbn`` is therefore the input device's gate-source voltage at the tail current plus the voltage across that string. The input device's source must sit at least 0.38 V above ``vss`` at every corner and temperature, the tail sink's 0.3 V at the signal trough and a source swing of about 0.08 V (finding DR15). The first version had 13 units for 0.3 V at DC, which left the tail sinks 0.23 to 0.26 V at the trough. The replica is sized for an input device of four fingers of 5/0.5 µm. ``INPUT_DEVICE`` in ``blocks/bias/sizing.py`` names it, and the replica string is sized again when the input device changes.

The replica's current reaches ``vbn`` through a string of 10 ``rppd`` units from the source mirror's output, and that output is the port ``cref``. The 1 µA drops about 0.25 V across the string, so ``cref`` sits that much above ``vbn`` and follows it over process and temperature. ``wien_amp`` takes ``cref`` as the common-mode reference of its upper gain booster. The replica stays diode-connected at ``vbn``, and neither ``vbn`` nor ``cref`` may carry a DC load.

Start-up
~~~~~~~~

The core alone has a second operating point with no current in it, and the start-up takes the block out of it in two ways: on a supply ramp, and at DC with the supply held.

The ramp path has no static current. The node ``start`` is tied by a pmos capacitor of four fingers to ``vdd`` (set ``bias_kick``, gate, source and drain on ``start``, well on ``vdd``), so it follows the supply while it ramps. When it passes the threshold of the start-up reference (set ``bias_start``), the injector pulls ``pmos_gate`` down by four times that current, and the core turns on. The sink mirror's pull-down output then holds ``start`` at ``vss``, and the injector carries only leakage. The sizing script gives 0.05 pA at 27 °C and 32 pA at 125 °C at tt.

On its own the ramp path acts only while the supply rises. With the supply held and the core stopped, nothing lifts ``start``, and finding DR19 of the design review measured on the extracted layout that the core then came back only on its leakage, after 78 to 346 µs at 125 °C, after 9 ms to 0.82 s at 27 and 0 °C, and not within 2 s at -40 °C at tt, ss and fs. An operating point with the core off existed, and the oscillator's benches set ``.nodeset`` guesses and a 1 TΩ shunt on every node to keep ngspice off it.

The DC path lifts ``start`` whenever the core is off. It runs from ``vdd`` through a pmos diode of three fingers of 0.3/10 µm (set ``bias_drop``, on the net ``drop``) and two pmos devices in series (set ``diffpair_bias_pull``, device A from ``drop`` to ``pull_mid`` and device B from ``pull_mid`` to ``start``, each two fingers of 0.35/10 µm) whose gates are both on ``cref``. With the core off, ``cref`` is at ``vss``, the pair is fully on and the path feeds 171 to 654 nA into the start-up reference at ``start`` (the ``held_path_na`` of the ``restart_time`` table under Results), whose injector then starts the core as on a ramp. Once the core runs, ``cref`` sits 1.35 to 1.53 V above ``vss``, the pair's gates with it, and the pair conducts only weakly: the path carries 0.04 to 126 nA. The sink mirror's pull-down output, which the design review puts at 0.63 to 0.89 µA, takes that current and holds ``start`` near ``vss``, so the injector stays off. The gates draw no current, so ``cref`` and ``vbn`` still carry no DC load.

The sizes follow from two bounds at once: at most 0.2 µA in operation at ff, 3.6 V and 125 °C, and enough current with the core off at ss, 3.0 V and -40 °C that the core comes back within 10 µs. Small ngspice decks of kit devices at the five corners and -40, 27 and 125 °C showed that a pull-up of fixed bias within the generators' ranges is too strong or too weak somewhere. One pmos with its gate on ``vss`` carries 1.7 to 4.9 µA at the smallest width and the largest length. A chain of two pmos diodes to ``start`` carries 130 to 490 nA once the core runs. A chain of three carries 0.2 to 42 nA into ``start`` in operation but only 7 pA to 25 nA with the core off, since ``start`` then sits a diode drop up. A gate on ``cref`` takes about 1.4 V off the pair's drive once the core runs, and nothing while the core is off. A ``mirror`` set puts a diode on the net of its gates, which would load ``cref``, so the pair is a ``diffpair`` set with separate gates and sources (``tail none``). The diode above the pair takes a threshold off the supply. Without it the same decks put 0.36 to 1.13 µA through the pair in operation, more than the sink's pull-down takes at most corners, so that ``start`` stayed up and the injector kept running.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Design value
     - Description
   * - ``vdd``
     - supply
     - 3.3 V
     - 3.0 to 3.6 V
   * - ``vss``
     - ground
     -
     - ground and substrate
   * - ``itail``
     - source
     - 3 µA
     - reference of the local tail mirror in ``wien_amp``, held near 0.8 V by its diodes
   * - ``iclk``
     - sink
     - 1.5 µA
     - clock buffer bias
   * - ``ireg``
     - source
     - 3 µA
     - meant for the amplitude regulator, left open in ``wien_osc``
   * - ``vbn``
     - voltage
     - 1.19 V
     - gate bias of the input pair, from the replica, drawing no DC current
   * - ``cref``
     - voltage
     - 1.44 V
     - common-mode reference of the upper gain booster, 10 ``rppd`` units above ``vbn``, drawing no DC current

The subcircuit, the symbol ``blocks/bias/bias_gen.sym`` and the layout list the ports in the order of the table. A sink output is the drain of an nmos mirror device, which its load pulls from ``vdd``. A source output is the drain of a pmos mirror device, which feeds its load from ``vdd``. The block draws about 3 µA of its own from ``vdd`` besides the source outputs, the start-up path's current included.

Sizes
-----

The sets below are the parameter sets of ``mirror`` in ``cells/mirror.tcl``, of ``diffpair`` in ``cells/diffpair.tcl`` and of ``resarray`` in ``cells/resarray.tcl`` that ``bias_gen`` uses. ``blocks/bias/cells.txt`` holds the same sets as ``elaprim::define`` text with the net of each port. The replica and the start-up capacitor have two fingers in each branch, so that both branches of each set are centred in its row and the layout check holds them. The drop diode has one reference finger and two output fingers tied to it, since two branches of one finger each would both be odd and off the row's centre. Every branch of the sink and source mirrors has an even finger count and splits evenly over the two rows of the centroid style. The three strings of ``resarray_bias`` have even unit counts, so its single row is a palindrome that centres each string.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - w/l per finger (µm)
     - Reference fingers
     - Output fingers
   * - ``mirror_bias_sink``
     - hv nmos
     - 10/2
     - 2
     - 4, 2 (``iclk``, ``start``)
   * - ``mirror_bias_core``
     - hv nmos
     - 10/2
     - 4
     - 16 (multiplier)
   * - ``mirror_bias_cascode``
     - hv nmos
     - 10/2
     - 1
     - 16
   * - ``mirror_bias_source``
     - hv pmos
     - 8/4
     - 2
     - 2, 6, 6, 2 (``nmos_gate``, ``itail``, ``ireg``, ``cref``)
   * - ``mirror_bias_replica``
     - hv nmos
     - 0.33/0.5
     - 2
     - 2 (parallel to the reference)
   * - ``mirror_bias_start``
     - hv nmos
     - 1/1
     - 1
     - 4 (injector)
   * - ``mirror_bias_kick``
     - hv pmos
     - 5/10
     - 2
     - 2 (capacitor)
   * - ``mirror_bias_drop``
     - hv pmos
     - 0.3/10
     - 1
     - 2 (tied to the reference, a diode of three fingers)

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - w/l per finger (µm)
     - Fingers of A and of B
     - Style
   * - ``diffpair_bias_pull``
     - hv pmos
     - 0.35/10
     - 2 and 2, one dummy at each row end
     - ``tail none``, A and B in series, ring ``ntap``

.. list-table::
   :header-rows: 1

   * - String of ``resarray_bias``
     - Units
     - Unit w/l (µm)
     - Resistance at tt, 27 °C
   * - 1, core resistor
     - 56 ``rsil``
     - 0.5/50
     - 38.7 kΩ
   * - 2, replica resistor
     - 18 ``rppd``
     - 0.5/50
     - 460 kΩ
   * - 3, ``cref`` resistor
     - 10 ``rppd``
     - 0.5/50
     - 255 kΩ

``python3 blocks/bias/sizing.py`` derives the core and replica unit counts and prints the table of sizes and figures, among them the current of the DC start-up path in operation at tt: 7.8, 20.9 and 47.7 nA at -40, 27 and 125 °C. It runs small ngspice operating points of the block, with each set drawn as kit devices with ``m`` for its fingers and the loads of the benches. The core count is set for 3 µA on ``itail`` at tt and 27 °C, since the voltage across the resistor hardly moves with current in weak inversion. It came to 56 units, two more than the first version, which set the core for the 15 µA sink tails. The replica count is the smallest that puts the input device's source at least 0.38 V above ``vss`` at all 15 points, the five corners of ``signoff/bias.limits.toml`` at their supplies and -40, 27 and 125 °C. The script's run gives 18 units, with the lowest source level, 0.395 V, at ss and 125 °C. With 17 units that level falls to 0.366 V. The 10 units of the ``cref`` string are set by the 0.25 V that ``wien_amp`` asks for and are not derived.

Schematic and netlist
---------------------

The schematic ``blocks/bias/bias_gen.sch`` places one instance of each library cell's symbol and wires it by net labels. The instances are ``xsource``, ``xcascode``, ``xcore``, ``xresistor``, ``xsink``, ``xreplica``, ``xstart``, ``xkick``, ``xdrop`` and ``xpull``. The symbols are those that ``make cells`` writes into ``build/xschem``, and ``blocks/bias/xschemrc`` adds that folder to the symbol path of xschem.

``python3 blocks/netlist.py blocks/bias/bias_gen.sch blocks/bias/xschemrc build/spice build/spice/bias_gen.spice`` netlists the schematic with xschem into a scratch folder and appends the subcircuit of each library cell from ``build/spice``, so that LVS and the benches see the whole hierarchy. The script serves every block. Its arguments are the schematic, the xschem rc file, the folder of the library cells' subcircuits and the output, and the subcircuit takes the name of the schematic. xschem lists its ports in the order of the pins of the block's symbol beside the schematic. The script takes the symbols from the ``xschem`` folder beside the SPICE folder that it is given, which the tests use to netlist against ``build/test``. It stops with status 1 and writes nothing when the schematic or the rc file is missing or unreadable, when xschem finds no symbol for an instance, when an instance line is missing or names another cell, or when a cell's SPICE file is missing or holds no whole subcircuit. ``blocks/bias/bias.mk`` holds the make rules of the block, which the Makefile includes. Its target ``bias`` runs ``netlist.py`` and the layout script below after ``make cells``.

Layout
------

Floorplan
~~~~~~~~~

``blocks/bias/layout.tcl`` is a Magic script that places the built cells from ``build/mag`` in two columns on either side of a vertical routing channel. Each cell keeps its own guard ring. The cells of the left column are flipped so that their pins, which every library cell has at its left edge, face the channel.

.. list-table::
   :header-rows: 1

   * - Column
     - Cells, from the bottom
   * - left
     - ``xsink`` (upside down), ``xresistor``, ``xstart``, ``xdrop``
   * - right
     - ``xsource``, ``xcore``, ``xcascode``, ``xreplica``, ``xkick`` (upside down), ``xpull``

The cells of a column lie 1 µm apart, and 1.6 µm apart where both have an ``ntap`` ring, since the nBuLay under their wells must keep 1.5 µm (NBL.b). Two cells are turned upside down, which moves their pins from their bottom edge to their top edge, so that few pins of the two columns meet at the same height. A cell of the right column whose pins would still lie within 0.6 µm of a pin of another net on the left is raised in steps of 0.05 µm until they clear. The start-up cells come last in their columns, so removing them moves no other cell. ``xpull`` stands upright in the right column, since its routing below reaches the channel from its left side only.

The layout measures 213.60 by 119.24 µm, and ``signoff`` gives ``bias_gen.area_um2`` = 25,480 µm². The channel is 12.2 µm wide. The DC start-up path added 16.8 µm of height to the right column, where ``xpull`` sits on top, and 3,585 µm² to the 21,895 µm² that the block had without it. Without the 80 tail fingers the sink mirror shrinks from 5,255 to 830 µm², but the block shrinks only from the 25,189 µm² of the first version. The row of ``resarray_bias``, 134 µm long for its 84 units and dummies, now sets the width of the left column in place of the sink.

Routing
~~~~~~~

Every pin of a ``mirror`` or ``resarray`` cell is a 0.3 µm square on Metal2. A Via2 on the pin starts a Metal3 stub that runs straight across the cell's ring into the channel, where a Via3 joins it to the net's Metal4 track. Each ring is tied at the corner nearest the channel by a Via1 and Via2 stack and a Metal3 stub. The channel holds a 2 µm Metal4 rail of ``vss`` at its left side and one of ``vdd`` at its right side, each over the full height, and between them one 0.3 µm Metal4 track per signal net at a pitch of 0.6 µm. Nets whose spans do not overlap share a track, by the left-edge method. Every ``ptap`` ring is tied to ``vss`` and every ``ntap`` ring to ``vdd``, and the script stops on a floorplan that ties a ring otherwise.

A ``diffpair`` cell has its pins on vertical Metal3 risers, ``sa``, ``da`` and ``ga`` left of its array and ``gb``, ``db`` and ``sb`` right of it, all labelled at one height, so a Metal3 stub from an inner riser would cross the outer ones. ``bias::pair_outline`` gives each net of the cell its own height near the labels, 0.6 µm apart. A net on the outermost left riser alone, ``drop`` on ``sa``, leaves on a Metal3 stub from that riser. Every other net runs on a 0.3 µm Metal4 line with a Via3 on each of its risers. ``pull_mid``, which joins ``da`` to ``sb`` and reaches no other cell, ends there. ``cref`` (``ga`` and ``gb``) and ``start`` (``db``) run on across the cell to a Via3 half the channel margin left of it, where their Metal3 stubs start. The cell therefore stands upright in the right column, with its left side to the channel, and the script stops on a ``diffpair`` cell placed otherwise.

The ports are labelled on Metal4 at the top edge of the channel, in subcircuit order, the rails on a 2 µm square and the outputs on their tracks, which run up to that edge. ``nmos_gate``, ``pmos_gate``, ``start`` and ``drop`` are labelled on their tracks, so that benches can probe them on the extracted netlist.

The script stops before the placement on a missing sub-cell or a pin that is not on Metal2 (Metal3 for a ``diffpair`` cell), and before drawing any stub when stubs of different nets would touch. The layout and its GDS are written into ``build/tmp/bias_gen`` and moved into ``build/mag`` and ``build/gds`` only when both pass. ``lib/elaprim/gdsfix.py`` adds EXTBlock over the resistors, and ``blocks/bias/compare_cells.py`` then compares every sub-cell placed in the written GDS with the GDS that its generator wrote, layer by layer. This catches the loss of an ``rppd``'s pSD that Magic shows when it writes a cell from device cells that it has already written in the same session. A failed run leaves no ``bias_gen`` view behind, and deletes those of an earlier run. ``ELAPRIM_BUILD`` names another build folder, which the tests use.

Verification
------------

``signoff/bias.toml`` runs the kit's DRC, LVS with device sizes and extraction on ``build/gds/bias_gen.gds``, against the netlist ``build/spice/bias_gen.spice``. It then runs the benches on the extracted netlist at the five corners of ``signoff/bias.limits.toml``. The loads of every bench are test equipment. ``itail`` is held at 0.8 V, as the diodes of the local tail mirror will hold it, ``iclk`` at 0.5 V and ``ireg`` at ``vdd`` - 0.6 V. ``vbn`` and ``cref`` are probed and not loaded. In ``ramp`` the load of ``itail`` follows the supply while the supply is below 0.8 V, so that it never forward-biases the output's drain into its well.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - ``ramp``
     - two copies of the block, on supply ramps of 1 µs and 100 µs from 0 V to ``{vdd}``, 171 µs transient
     - ``started``, ``t_start_us``
   * - ``biasline``
     - operating point at the corner's supply, then DC at 3.0, 3.3 and 3.6 V
     - ``spread_pct``
   * - ``biastemp``
     - DC sweep of the temperature from -40 to 125 °C in 1 °C steps
     - ``tail_dev_pct``
   * - ``biasop``
     - operating point from zero, with no ``.nodeset`` and no shunt, with the input device of the oscillator at 15 µA and its source at 0.38 V
     - each output, ``source_v``, ``own_ua``, ``tail_frac``, ``startup_na``
   * - ``restart``
     - two copies of the block at ``{vdd}``, each with ``nmos_gate`` clamped to ``vss`` and ``pmos_gate`` to the supply by two switches of 10 Ω: ``xheld`` from the operating point on, released at 2 µs, and ``xbrief`` from 2 µs to 7 µs while it runs; 37 µs transient
     - ``restart_us``, ``restart_held_us``, ``restart_brief_us``, ``held_path_na``, ``end_path_na``

``spec/ramp.py`` reads the waveforms of the ``ramp`` bench. ``started`` is 1 only if every output, ``vbn`` and ``cref`` included, lies within 30% of its design value from 50 µs to 70 µs after the end of each ramp. ``t_start_us`` is the time after the ramp's end from which every output stays within that band to the end of the record, the larger of the two ramps. The ramp's end is taken from the supply waveform. ``spec/biasline.py`` gives the largest change of an output current from 3.0 to 3.6 V, as a percentage of its value at the corner's supply. ``spec/biastemp.py`` gives the deviation of ``itail`` that lies furthest from its 27 °C value over the sweep, with its sign. ``biasop`` has no post script. Its ``source_v`` is ``vbn`` less the input device's gate-source voltage at 15 µA, which is the level of the input device's source. Its operating point starts from zero, so ``tail_frac``, ``itail`` over its 3 µA design value, shows that ngspice finds the running core without help. ``startup_na`` is the current of the DC start-up path in nA. The path reaches ``vdd`` only through the drop diode, and the bench reads the current of a replica of that diode, three kit pmos fingers of 0.3/10 µm on their own supply, with gate and drain held at the probed net ``drop`` by a voltage-controlled source. ``restart`` reads the same replica on ``xheld`` while its core is held (``held_path_na``, at 1.9 µs) and at the record's end (``end_path_na``). The switches of ``xheld`` close at the operating point, so that copy starts the transient with its core stopped and the start-up path settled, the state that DR19 found. ``xbrief`` starts running and is stopped for 5 µs, so its start-up path must first take over from the running state, with ``cref`` falling and ``start`` rising through the capacitance of ``xkick``.

``spec/restart.py`` reads the waveforms of the ``restart`` bench. For each copy it takes the release where the hold signal falls through half its peak after the peak, and the restart time is the time after the release from which every output, ``vbn`` and ``cref`` included, stays within 30% of its design value to the end of the record, at least 20 µs after the release. It prints both, ``restart_held_us`` and ``restart_brief_us``, and the later of the two as ``restart_us``. The script refuses a record in which every output of a copy already lies in the band at its release, since the hold then did not stop the core, and prints no value when an output of either copy is out of the band at the record's end.

The scripts print no value, and exit with status 1, for a missing, truncated or garbled file or a record that ends too early, and ``restart.py`` also for a hold signal that never holds or never releases. ``biasline.py`` and ``biastemp.py`` also refuse a block whose currents at the reference supply or temperature lie outside 30% of their design values. When the block never reaches the band, ``ramp.py`` prints ``started = 0`` and no ``t_start_us``, and exits with status 0, since ``signoff`` discards every figure of a run whose post script fails.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Where
   * - ``bias_startup``
     - ``ramp.started``
     - at least 1
     - every corner at 3.3 V, -40, 27 and 125 °C
   * - ``bias_start_time`` (stretch)
     - ``ramp.t_start_us``
     - measured
     - every corner at 3.3 V, -40, 27 and 125 °C
   * - ``bias_spread`` (stretch)
     - ``biasline.spread_pct``
     - measured
     - every corner
   * - ``tail_temperature`` (project)
     - ``biastemp.tail_dev_pct``
     - -5% to 5%
     - every corner
   * - ``op_from_zero`` (project)
     - ``biasop.tail_frac``
     - at least 0.7
     - every corner, -40, 27 and 125 °C
   * - ``restart_time`` (project)
     - ``restart.restart_us``
     - at most 10 µs
     - every corner, -40 and 125 °C
   * - ``startup_static`` (project)
     - ``biasop.startup_na``
     - at most 200 nA
     - every corner, -40, 27 and 125 °C

The fault ``no_startup`` (``tests/faults/no_startup.patch``) removes all four start-up cells, ``xstart``, ``xkick``, ``xdrop`` and ``xpull``, from the schematic and from the floorplan of ``layout.tcl``, together with the probe of ``drop``, and ``make bias`` remakes the netlist and the layout. The core then stays off at -40 and 27 °C, and ``spec:bias_startup`` must fail.

``tests/test_bias_post.py`` tests the post scripts of ``ramp``, ``biasline`` and ``biastemp`` on synthetic waveforms, and ``tests/test_bias_restart.py`` tests ``spec/restart.py``: each copy just inside and just past 10 µs, the later of two unequal copies and the slowest of two unequal outputs in both orders, each output of each copy on its own, the band's edges, an output that drops out again, a block that never comes back, a hold that did not stop the core, and missing, empty, garbled, short and incomplete files. ``tests/test_bias_layout.py`` runs the layout script on copies of the cells that ``make test-tcl`` builds. It checks that a missing sub-cell, a pin off Metal2, a ``diffpair`` pin off Metal3 and a sub-cell whose GDS differs from its layout each stop the script with status 1 and leave no view, that a good run writes both views with the port labels in subcircuit order, and it tests ``compare_cells.py`` on small made-up inputs. ``tests/test_netlist.py`` tests ``blocks/netlist.py``.

Results
-------

The figures below come from the layout of 213.60 by 119.24 µm, extracted by ``signoff`` with wiring capacitance (1,429 fF) and no wiring resistance. ``signoff run signoff/bias.toml -v`` gives no DRC violation in the kit's deck, and LVS matches 193 devices and 7 ports.

.. list-table:: ``signoff sim signoff/bias.toml biasop --at temp=-40,27,125``
   :header-rows: 1

   * - Corner
     - Temperature (°C)
     - ``itail`` (µA)
     - ``iclk`` (µA)
     - ``ireg`` (µA)
     - ``vbn`` (V)
     - ``cref`` (V)
     - Input source level (V)
     - Own current (µA)
   * - tt
     - -40
     - 3.054
     - 1.475
     - 3.038
     - 1.233
     - 1.490
     - 0.445
     - 3.06
   * - tt
     - 27
     - 2.982
     - 1.457
     - 2.966
     - 1.190
     - 1.443
     - 0.430
     - 3.00
   * - tt
     - 125
     - 2.955
     - 1.462
     - 2.940
     - 1.125
     - 1.382
     - 0.422
     - 3.00
   * - ss
     - -40
     - 2.618
     - 1.256
     - 2.606
     - 1.267
     - 1.509
     - 0.415
     - 2.61
   * - ss
     - 27
     - 2.575
     - 1.252
     - 2.562
     - 1.226
     - 1.466
     - 0.403
     - 2.57
   * - ss
     - 125
     - 2.563
     - 1.263
     - 2.551
     - 1.161
     - 1.406
     - 0.395
     - 2.57
   * - ff
     - -40
     - 3.654
     - 1.779
     - 3.633
     - 1.211
     - 1.488
     - 0.487
     - 3.72
   * - ff
     - 27
     - 3.536
     - 1.739
     - 3.516
     - 1.163
     - 1.434
     - 0.468
     - 3.62
   * - ff
     - 125
     - 3.487
     - 1.733
     - 3.467
     - 1.099
     - 1.371
     - 0.459
     - 3.61
   * - sf
     - -40
     - 3.058
     - 1.473
     - 3.042
     - 1.269
     - 1.527
     - 0.449
     - 3.06
   * - sf
     - 27
     - 2.985
     - 1.456
     - 2.969
     - 1.225
     - 1.479
     - 0.434
     - 3.00
   * - sf
     - 125
     - 2.958
     - 1.461
     - 2.943
     - 1.161
     - 1.417
     - 0.426
     - 3.00
   * - fs
     - -40
     - 3.050
     - 1.478
     - 3.034
     - 1.198
     - 1.454
     - 0.441
     - 3.05
   * - fs
     - 27
     - 2.979
     - 1.459
     - 2.963
     - 1.154
     - 1.407
     - 0.427
     - 2.99
   * - fs
     - 125
     - 2.953
     - 1.463
     - 2.938
     - 1.090
     - 1.346
     - 0.418
     - 2.99

``itail`` shifts with the ``rsil`` corner, by -14% at ss (``wcs``, 7.98 Ω/sq) and +19% at ff (``bcs``, 6.02 Ω/sq). The ss and ff corners run at 3.0 and 3.6 V. ``ireg`` follows ``itail`` within 0.6%. ``iclk`` reads 2.8% under its design value at tt and 27 °C, since the core is set for ``itail``. The input device's source level is lowest at ss and 125 °C, 0.395 V, and meets the 0.38 V of finding DR15 at every point. ``cref`` sits 0.24 to 0.28 V above ``vbn``. The outputs are those of the block without the DC start-up path to the third decimal, and the own current now holds the path's current as well.

.. list-table:: ``signoff run signoff/bias.toml -v``, rows ``op_from_zero`` and ``startup_static``
   :header-rows: 1

   * - Corner
     - ``tail_frac`` at -40 °C
     - at 27 °C
     - at 125 °C
     - ``startup_na`` at -40 °C (nA)
     - at 27 °C
     - at 125 °C
   * - tt
     - 1.018
     - 0.994
     - 0.985
     - 7.8
     - 20.9
     - 47.7
   * - ss
     - 0.873
     - 0.858
     - 0.854
     - 0.0412
     - 0.943
     - 9.9
   * - ff
     - 1.218
     - 1.179
     - 1.162
     - 70.8
     - 93.5
     - 126.0
   * - sf
     - 1.019
     - 0.995
     - 0.986
     - 9.8
     - 24.0
     - 51.9
   * - fs
     - 1.017
     - 0.993
     - 0.984
     - 6.2
     - 18.1
     - 43.6

Every operating point from zero lands on the running core, with ``itail`` at 0.85 to 1.22 of its design value, the spread of the ``rsil`` corners above. The DC start-up path carries 0.04 to 126 nA once the core runs, at most at ff and 125 °C, within the 200 nA of ``startup_static``.

.. list-table:: ``signoff run signoff/bias.toml -v``, row ``restart_time`` (the later of ``restart_held_us`` and ``restart_brief_us``), with the path current ``held_path_na`` of the same runs while ``xheld`` is held
   :header-rows: 1

   * - Corner
     - ``restart_held_us`` at -40 °C
     - at 125 °C
     - ``restart_brief_us`` at -40 °C
     - at 125 °C
     - ``held_path_na`` at -40 °C (nA)
     - at 125 °C
   * - tt
     - 2.72
     - 1.55
     - 2.31
     - 1.24
     - 384
     - 369
   * - ss
     - 6.06
     - 1.68
     - 8.05
     - 3.27
     - 171
     - 197
   * - ff
     - 2.58
     - 1.51
     - 0.61
     - 1.51
     - 654
     - 596
   * - sf
     - 2.56
     - 1.52
     - 2.22
     - 1.18
     - 384
     - 382
   * - fs
     - 2.90
     - 1.58
     - 2.40
     - 1.42
     - 384
     - 353

With its core held off, ``xheld``'s start-up path feeds 171 to 654 nA into ``start``, least at ss, where ``vdd`` is 3.0 V. Every output of both copies is back within 30% of its design value 0.61 to 8.05 µs after the release, within the 10 µs of ``restart_time``. At ss and -40 °C the five outputs of a copy come back together, ``vbn`` first and ``iclk`` last, so the core as a whole, and not one slow output, sets the time. ``xbrief`` is the slower copy there: after its 5 µs stop ``cref`` has fallen only to 0.65 V, so the pair is not yet fully on at the release, and that copy comes back in 8.05 µs against 6.06 µs for ``xheld``.

.. list-table:: ``signoff run signoff/bias.toml -v``, row ``bias_startup`` and the stretch row ``bias_start_time``, every run at 3.3 V
   :header-rows: 1

   * - Corner
     - ``started`` at -40, 27, 125 °C
     - ``t_start_us`` at -40 °C
     - at 27 °C
     - at 125 °C
   * - tt
     - 1, 1, 1
     - 1.18
     - 1.10
     - 0.55
   * - ss
     - 1, 1, 1
     - 1.80
     - 1.87
     - 1.94
   * - ff
     - 1, 1, 1
     - 0.46
     - 0.44
     - 0.45
   * - sf
     - 1, 1, 1
     - 1.24
     - 1.17
     - 0.60
   * - fs
     - 1, 1, 1
     - 1.12
     - 0.50
     - 0.51

On the 100 µs ramp every output is within its band before the ramp ends, so ``t_start_us`` comes from the 1 µs ramp. The longest start-up, 1.94 µs at ss and 125 °C, is well inside the 10 µs stretch target of the architecture.

.. list-table:: ``signoff run signoff/bias.toml -v``, the stretch row ``bias_spread`` and the row ``tail_temperature``
   :header-rows: 1

   * - Corner
     - ``spread_pct`` (%)
     - ``tail_dev_pct`` (%)
   * - tt
     - 1.00
     - +2.44
   * - ss
     - 0.97
     - +1.70
   * - ff
     - 1.03
     - +3.35
   * - sf
     - 1.01
     - +2.47
   * - fs
     - 1.00
     - +2.41

Every output changes by at most 1.03% from 3.0 to 3.6 V, within the 3% stretch target of the architecture. ``itail`` lies furthest from its 27 °C value at -40 °C at every corner, by at most +3.35% at ff, within the ±5% of ``tail_temperature``. Every binding and project row is met at every corner, and the run ends ``SIGNOFF PASS``.

With the patch of the fault ``no_startup`` applied and the block rebuilt, the same run reads ``started = 0`` in the 10 runs at -40 and 27 °C, so ``spec:bias_startup`` fails and the fault is caught. In the five runs at 125 °C the core starts from leakage alone, 10 to 35 µs after the end of the ramp, and those runs read ``started = 1``.

Changes from the first version
------------------------------

The first signed-off version of ``bias_gen`` sank the two tails of the input pair itself, on ``itail1`` and ``itail2``, and sourced the tails of the gain boosters on ``iboost1`` and ``iboost2``. Finding DR13 moved all of these into a local mirror in ``wien_amp``. The sink mirror lost its two 40-finger outputs, and the source mirror lost the booster outputs and gained ``itail``, which feeds the local mirror. Finding DR15 lengthened the replica string, so that the input device's source meets its level at every corner and temperature and not only its old 0.3 V at tt. ``cref`` and its string are new, for the common mode of the upper gain booster. The core string now follows ``itail``. The ports, the loads of the benches, the rows of ``spec/mismatch.py`` and the sigma rows of ``signoff/prims.toml`` changed with them, and ``doc/mismatch.rst`` gives the new rows.

Finding DR19 added the DC start-up path. Before it, the start-up acted only on a supply ramp, and the core had a stable state with no current: the ``restart`` bench, without the lines of its drop replica, since that layout has no net ``drop``, and run with ``signoff sim signoff/bias.toml restart --at temp=-40,125`` on the layout of commit 91ff7a5, prints no ``restart_us`` at any of its ten points. ``itail`` of both copies is still under 1 nA 30 µs after the release. The path added ``xdrop`` and ``xpull``, the probe of ``drop``, the benches ``restart`` and the new figures of ``biasop``, and the rows ``op_from_zero``, ``restart_time`` and ``startup_static``. The layout grew from 213.60 by 102.46 µm to 213.60 by 119.24 µm, and LVS from 180 to 193 devices. The outputs stayed the same to the third decimal.
