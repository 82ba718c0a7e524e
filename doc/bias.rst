Bias block
==========

``bias_gen`` supplies the currents and the bias voltage of ``wien_osc``. It holds the two 15 µA tail currents of the input pair within a few percent of their 27 °C value from -40 to 125 °C, which the frequency deviation budget of the oscillator needs (finding DR3 of the design review). It also sets the gate bias ``vbn`` of the input pair from a replica (finding DR8). The block uses only 3.3 V devices, ``sg13_hv_nmos``, ``sg13_hv_pmos``, ``rsil`` and ``rppd``. It is built from eight library cells, seven sets of the ``mirror`` generator and one of ``resarray``, and holds no device of its own.

Design
------

Core
~~~~

The core is a beta multiplier in weak inversion. The reference device is the two-finger reference of the sink mirror, with its gate and drain on ``nmos_gate`` and its source on ``vss``. The multiplier device has 16 fingers of the same size with its gate on ``nmos_gate`` and its source on the core resistor. The source mirror returns the multiplier's current to ``nmos_gate``, and the loop settles where the voltage across the resistor equals the difference of the two gate-source voltages, ``n UT ln(D)``, with ``D`` the ratio of the current densities.

A mirror set always has a diode-connected reference. The multiplier set therefore carries four reference fingers between ``nmos_gate`` and the resistor, beside its 16 output fingers. They take a quarter of the multiplier's current from ``nmos_gate`` and pass it through the resistor as well. The finger ratio ``K`` of the multiplier to the reference is 8, and the density ratio ``D`` comes to 5.5.

The multiplier's drain is held by a cascode whose gate sits on ``vbn``. Without it the multiplier's drain would follow ``vdd``, and drain-induced barrier lowering would move the core current with the supply and add a supply-dependent offset to the voltage across the resistor. The cascode set also has a one-finger reference, which draws about 6% of the replica current from ``vbn`` into the multiplier's drain.

Temperature
~~~~~~~~~~~

The core current is ``n UT ln(D) / R``. ``UT`` rises by 3333 ppm/°C at 27 °C, and ``rsil`` rises by 3100 ppm/°C with 0.3 ppm/°C², so a resistor of ``rsil`` alone nearly cancels the slope of the numerator. The resistor is therefore all ``rsil``, more than the three quarters that the architecture asks for. ``rppd`` would lower the resistor's slope and tilt the current upwards with temperature. What remains of the slope, together with the curvature, keeps the tails within 2% of their 27 °C value at every corner.

Outputs
~~~~~~~

The sink mirror copies the reference device into the two tail sinks, the clock buffer sink and the pull-down of the start-up. The source mirror copies the core current into ``nmos_gate``, the two booster sources, the regulator source and the replica. The tail sinks are in weak inversion, so they keep their current down to a small drain voltage.

``vbn`` is the gate voltage of a replica of the input device. The replica carries the 1 µA of its source mirror output at the current density of the input device at 15 µA, and its source sits on 13 ``rppd`` units to ``vss``, which put it near 0.3 V. ``vbn`` is therefore the input device's gate-source voltage at the tail current plus about 0.3 V. The results below give this headroom at every corner and temperature. The replica is sized for an input device of four fingers of 5/0.5 µm. ``INPUT_DEVICE`` in ``blocks/bias/sizing.py`` names it, and the replica string is sized again when the input device changes.

Start-up
~~~~~~~~

The start-up branch has no static current. The node ``start`` is tied by a pmos capacitor of four fingers to ``vdd`` (set ``bias_kick``, gate, source and drain on ``start``, well on ``vdd``), so it follows the supply while it ramps. When it passes the threshold of the start-up reference (set ``bias_start``), the injector pulls ``pmos_gate`` down by four times that current, and the core turns on. The sink mirror's pull-down output then holds ``start`` at ``vss``, and the start-up devices carry only leakage. The sizing script gives 0.05 pA at 27 °C and 31 pA at 125 °C at tt.

The start-up acts while the supply rises. If the core were stopped by a disturbance of ``nmos_gate`` with the supply held, it would restart only at the next supply ramp.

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
   * - ``itail1``, ``itail2``
     - sink
     - 15 µA each
     - tails of the input pair, drains of the sink mirror
   * - ``iclk``
     - sink
     - 1.5 µA
     - clock buffer bias
   * - ``iboost1``, ``iboost2``
     - source
     - 2 µA each
     - gain booster bias, drains of the source mirror
   * - ``ireg``
     - source
     - 3 µA
     - amplitude regulator bias
   * - ``vbn``
     - voltage
     - 1.05 V
     - gate bias of the input pair, from the replica, drawing no DC current

The subcircuit, the symbol ``blocks/bias/bias_gen.sym`` and the layout list the ports in the order of the table. A sink output is the drain of an nmos mirror device, which its load pulls from ``vdd``. A source output is the drain of a pmos mirror device, which feeds its load from ``vdd``. The block draws about 3 µA of its own from ``vdd`` besides the source outputs.

Sizes
-----

The sets below are the parameter sets of ``mirror`` in ``cells/mirror.tcl`` and of ``resarray`` in ``cells/resarray.tcl`` that ``bias_gen`` uses. ``blocks/bias/cells.txt`` holds the same sets as ``elaprim::define`` text with the net of each port. The replica and the start-up capacitor have two fingers in each branch, so that both branches of each set are centred in its row and the layout check holds them.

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
     - 40, 40, 4, 2 (``itail1``, ``itail2``, ``iclk``, ``start``)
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
     - 2, 4, 4, 6, 2 (``nmos_gate``, ``iboost1``, ``iboost2``, ``ireg``, ``vbn``)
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

.. list-table::
   :header-rows: 1

   * - String of ``resarray_bias``
     - Units
     - Unit w/l (µm)
     - Resistance at tt, 27 °C
   * - 1, core resistor
     - 54 ``rsil``
     - 0.5/50
     - 37.3 kΩ
   * - 2, replica resistor
     - 13 ``rppd``
     - 0.5/50
     - 332 kΩ

``python3 blocks/bias/sizing.py`` derives the two unit counts and prints the table of sizes and figures. It runs small ngspice operating points of the block at tt, with each set drawn as kit devices with ``m`` for its fingers. The core count is set for 15 µA tails, since the voltage across the resistor hardly moves with current in weak inversion. The replica count is rounded up so that the headroom is at least 0.3 V at tt and 27 °C.

Schematic and netlist
---------------------

The schematic ``blocks/bias/bias_gen.sch`` places one instance of each library cell's symbol and wires it by net labels. The instances are ``xsource``, ``xcascode``, ``xcore``, ``xresistor``, ``xsink``, ``xreplica``, ``xstart`` and ``xkick``. The symbols are those that ``make cells`` writes into ``build/xschem``, and ``blocks/bias/xschemrc`` adds that folder to the symbol path of xschem.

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
     - ``xsink`` (upside down), ``xresistor``, ``xstart``
   * - right
     - ``xsource``, ``xcore``, ``xcascode``, ``xreplica``, ``xkick`` (upside down)

The cells of a column lie 1 µm apart. Two cells are turned upside down, which moves their pins from their bottom edge to their top edge, so that few pins of the two columns meet at the same height. A cell of the right column whose pins would still lie within 0.6 µm of a pin of another net on the left is raised in steps of 0.05 µm until they clear. The start-up cells come last in their columns, so removing them moves no other cell.

The layout measures 242.66 by 103.76 µm, and ``signoff`` gives ``bias_gen.area_um2`` = 25,189 µm². The channel is 14.0 µm wide.

Routing
~~~~~~~

Every pin of a library cell is a 0.3 µm square on Metal2. A Via2 on the pin starts a Metal3 stub that runs straight across the cell's ring into the channel, where a Via3 joins it to the net's Metal4 track. Each ring is tied at the corner nearest the channel by a Via1 and Via2 stack and a Metal3 stub. The channel holds a 2 µm Metal4 rail of ``vss`` at its left side and one of ``vdd`` at its right side, each over the full height, and between them one 0.3 µm Metal4 track per signal net at a pitch of 0.6 µm. Nets whose spans do not overlap share a track, by the left-edge method. Every ``ptap`` ring is tied to ``vss`` and every ``ntap`` ring to ``vdd``, and the script stops on a floorplan that ties a ring otherwise.

The ports are labelled on Metal4 at the top edge of the channel, in subcircuit order, the rails on a 2 µm square and the outputs on their tracks, which run up to that edge. ``nmos_gate``, ``pmos_gate`` and ``start`` are labelled on their tracks, so that benches can probe them on the extracted netlist.

The script stops before the placement on a missing sub-cell or a pin that is not on Metal2, and before drawing any stub when stubs of different nets would touch. The layout and its GDS are written into ``build/tmp/bias_gen`` and moved into ``build/mag`` and ``build/gds`` only when both pass. ``lib/elaprim/gdsfix.py`` adds EXTBlock over the resistors, and ``blocks/bias/compare_cells.py`` then compares every sub-cell placed in the written GDS with the GDS that its generator wrote, layer by layer. This catches the loss of an ``rppd``'s pSD that Magic shows when it writes a cell from device cells that it has already written in the same session. A failed run leaves no ``bias_gen`` view behind, and deletes those of an earlier run. ``ELAPRIM_BUILD`` names another build folder, which the tests use.

Verification
------------

``signoff/bias.toml`` runs the kit's DRC, LVS with device sizes and extraction on ``build/gds/bias_gen.gds``, against the netlist ``build/spice/bias_gen.spice``. It then runs the benches on the extracted netlist at the five corners of ``signoff/bias.limits.toml``. The loads of every bench are test equipment. The sinks are held at 0.5 V and the sources at ``vdd`` - 0.6 V.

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
     - operating point, with the input device of the oscillator at 15 µA for the headroom
     - each output, ``headroom_v``, ``own_ua``

``spec/ramp.py`` reads the waveforms of the ``ramp`` bench. ``started`` is 1 only if every output, ``vbn`` included, lies within 30% of its design value from 50 µs to 70 µs after the end of each ramp. ``t_start_us`` is the time after the ramp's end from which every output stays within that band to the end of the record, the larger of the two ramps. The ramp's end is taken from the supply waveform. ``spec/biasline.py`` gives the largest change of an output current from 3.0 to 3.6 V, as a percentage of its value at the corner's supply. ``spec/biastemp.py`` gives the deviation of the tail current that lies furthest from its 27 °C value over the sweep, with its sign.

The scripts print no value, and exit with status 1, for a missing, truncated or garbled file or a record that ends too early. ``biasline.py`` and ``biastemp.py`` also refuse a block whose currents at the reference supply or temperature lie outside 30% of their design values. When the block never reaches the band, ``ramp.py`` prints ``started = 0`` and no ``t_start_us``, and exits with status 0, since ``signoff`` discards every figure of a run whose post script fails.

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

The fault ``no_startup`` (``tests/faults/no_startup.patch``) removes ``xstart`` and ``xkick`` from the schematic and from the floorplan of ``layout.tcl``, and ``make bias`` remakes the netlist and the layout. The core then stays off and ``spec:bias_startup`` must fail.

``tests/test_bias_post.py`` tests the three post scripts on synthetic waveforms. ``tests/test_bias_layout.py`` runs the layout script on copies of the cells that ``make test-tcl`` builds. It checks that a missing sub-cell, a pin off Metal2 and a sub-cell whose GDS differs from its layout each stop the script with status 1 and leave no view, that a good run writes both views with the port labels in subcircuit order, and it tests ``compare_cells.py`` on small made-up inputs. ``tests/test_netlist.py`` tests ``blocks/netlist.py``.

Results
-------

The figures below come from the layout of 242.66 by 103.76 µm, extracted by ``signoff`` with wiring capacitance (1,754 fF) and no wiring resistance. ``signoff run signoff/bias.toml -v`` gives no DRC violation in the kit's deck, and LVS matches 245 devices and 9 ports.

.. list-table:: ``signoff sim signoff/bias.toml biasop --at temp=-40,27,125``
   :header-rows: 1

   * - Corner
     - Temperature (°C)
     - ``itail1`` (µA)
     - ``iclk`` (µA)
     - ``iboost1`` (µA)
     - ``ireg`` (µA)
     - ``vbn`` (V)
     - Headroom (V)
     - Own current (µA)
   * - tt
     - -40
     - 15.16
     - 1.516
     - 2.089
     - 3.134
     - 1.103
     - 0.330
     - 3.15
   * - tt
     - 27
     - 15.03
     - 1.503
     - 2.044
     - 3.066
     - 1.061
     - 0.318
     - 3.08
   * - tt
     - 125
     - 15.10
     - 1.510
     - 2.029
     - 3.043
     - 0.994
     - 0.309
     - 3.05
   * - ss
     - -40
     - 12.92
     - 1.292
     - 1.793
     - 2.689
     - 1.144
     - 0.308
     - 2.70
   * - ss
     - 27
     - 12.91
     - 1.292
     - 1.766
     - 2.650
     - 1.103
     - 0.298
     - 2.66
   * - ss
     - 125
     - 13.05
     - 1.305
     - 1.761
     - 2.641
     - 1.036
     - 0.288
     - 2.65
   * - ff
     - -40
     - 18.27
     - 1.827
     - 2.498
     - 3.748
     - 1.071
     - 0.362
     - 3.76
   * - ff
     - 27
     - 17.93
     - 1.793
     - 2.424
     - 3.636
     - 1.026
     - 0.347
     - 3.65
   * - ff
     - 125
     - 17.92
     - 1.792
     - 2.394
     - 3.591
     - 0.960
     - 0.338
     - 3.61
   * - sf
     - -40
     - 15.14
     - 1.514
     - 2.093
     - 3.139
     - 1.138
     - 0.334
     - 3.15
   * - sf
     - 27
     - 15.01
     - 1.501
     - 2.047
     - 3.070
     - 1.096
     - 0.322
     - 3.08
   * - sf
     - 125
     - 15.09
     - 1.509
     - 2.031
     - 3.046
     - 1.029
     - 0.313
     - 3.06
   * - fs
     - -40
     - 15.19
     - 1.519
     - 2.087
     - 3.130
     - 1.067
     - 0.326
     - 3.14
   * - fs
     - 27
     - 15.04
     - 1.504
     - 2.042
     - 3.063
     - 1.025
     - 0.315
     - 3.07
   * - fs
     - 125
     - 15.12
     - 1.512
     - 2.027
     - 3.041
     - 0.958
     - 0.305
     - 3.05

The tails shift with the ``rsil`` corner, by -14% at ss (``wcs``, 7.98 Ω/sq) and +19% at ff (``bcs``, 6.02 Ω/sq), and ``itail2`` equals ``itail1`` in every run. ``iboost2`` equals ``iboost1``. The ss and ff corners run at 3.0 and 3.6 V. The headroom falls to 0.288 V at ss and 125 °C, and is at least 0.3 V elsewhere except at ss and 27 °C (0.298 V).

.. list-table:: ``signoff sim signoff/bias.toml ramp``, every run at 3.3 V
   :header-rows: 1

   * - Corner
     - ``started`` at -40, 27, 125 °C
     - ``t_start_us`` at -40 °C
     - at 27 °C
     - at 125 °C
   * - tt
     - 1, 1, 1
     - 0.39
     - 0.40
     - 0.53
   * - ss
     - 1, 1, 1
     - 1.42
     - 1.16
     - 0.48
   * - ff
     - 1, 1, 1
     - 0.42
     - 0.48
     - 0.70
   * - sf
     - 1, 1, 1
     - 0.42
     - 0.42
     - 0.52
   * - fs
     - 1, 1, 1
     - 0.37
     - 0.39
     - 0.53

On the 100 µs ramp every output is within its band before the ramp ends, so ``t_start_us`` comes from the 1 µs ramp. The longest start-up, 1.42 µs at ss and -40 °C, is well inside the 10 µs stretch target of the architecture.

.. list-table:: ``signoff sim signoff/bias.toml biasline`` and ``signoff sim signoff/bias.toml biastemp``
   :header-rows: 1

   * - Corner
     - ``spread_pct`` (%)
     - ``tail_dev_pct`` (%)
   * - tt
     - 1.06
     - +0.92
   * - ss
     - 0.92
     - +1.05
   * - ff
     - 1.10
     - +1.93
   * - sf
     - 1.07
     - +0.89
   * - fs
     - 1.05
     - +0.96

Every output changes by at most 1.10% from 3.0 to 3.6 V, within the 3% stretch target of the architecture. The binding rows ``bias_startup`` and ``tail_temperature`` are met at every corner. With the patch of the fault ``no_startup`` applied and the block rebuilt, ``spec:bias_startup`` reads ``started = 0`` in all 15 runs, so the fault is caught.
