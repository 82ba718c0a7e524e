Bias block
==========

``bias_gen`` supplies the currents and the bias voltage of ``wien_osc``. It holds the two 15 µA tail currents of the input pair within a few percent of their 27 °C value from -40 to 125 °C, which the frequency deviation budget of the oscillator needs (finding DR3 of the design review). It also sets the gate bias ``vbn`` of the input pair from a replica (finding DR8). The block uses only 3.3 V devices, ``sg13_hv_nmos``, ``sg13_hv_pmos``, ``rsil`` and ``rppd``, and every device belongs to a set of the ``mirror`` or ``resarray`` generator.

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

The start-up branch has no static current. The node ``start`` is tied by a pmos capacitor to ``vdd`` (set ``bias_kick``, gate, source and drain on ``start``, well on ``vdd``), so it follows the supply while it ramps. When it passes the threshold of the start-up reference (set ``bias_start``), the injector pulls ``pmos_gate`` down by four times that current, and the core turns on. The sink mirror's pull-down output then holds ``start`` at ``vss``, and the start-up devices carry only leakage. The sizing script gives 0.05 pA at 27 °C and 31 pA at 125 °C at tt.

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

A sink output is the drain of an nmos mirror device, which its load pulls from ``vdd``. A source output is the drain of a pmos mirror device, which feeds its load from ``vdd``. The block draws about 3 µA of its own from ``vdd`` besides the source outputs.

Sizes
-----

The sets below are the parameter sets of ``mirror`` and ``resarray`` that ``bias_gen`` uses. ``blocks/bias/cells.txt`` holds them as ``elaprim::define`` text with the net of each port. The schematic ``blocks/bias/bias_gen.sch`` draws the same devices from the kit's symbols, one instance per branch with ``m`` for its fingers.

.. list-table::
   :header-rows: 1

   * - Set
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
     - 0.665/0.5
     - 1
     - 1 (parallel to the reference)
   * - ``mirror_bias_start``
     - hv nmos
     - 1/1
     - 1
     - 4 (injector)
   * - ``mirror_bias_kick``
     - hv pmos
     - 10/10
     - 1
     - 1 (capacitor)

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

``python3 blocks/bias/sizing.py`` derives the two unit counts and prints the table of sizes and figures. It runs small ngspice operating points of the block at tt. The core count is set for 15 µA tails, since the voltage across the resistor hardly moves with current in weak inversion. The replica count is rounded up so that the headroom is at least 0.3 V at tt and 27 °C.

Verification
------------

``signoff/bias.toml`` runs the benches on ``bias_gen`` at the five corners of ``signoff/bias.limits.toml``. Until the layout exists, the rows are held on the schematic netlist, ``build/spice/bias_gen.spice``, which xschem writes from ``blocks/bias/bias_gen.sch``. The loads of every bench are test equipment. The sinks are held at 0.5 V and the sources at ``vdd`` - 0.6 V.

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

The scripts print no value, and exit with status 1, for a missing, truncated or garbled file or a record that ends too early. ``biasline.py`` and ``biastemp.py`` also refuse a block whose currents at the reference supply or temperature lie outside 30% of their design values. When the block never reaches the band, ``ramp.py`` prints ``started = 0`` and no ``t_start_us``, and exits with status 0, since ``signoff`` discards every figure of a run whose post script fails. ``tests/test_bias_post.py`` tests the three scripts on synthetic waveforms.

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

The fault ``no_startup`` (``tests/faults/no_startup.patch``) removes ``Mstart_reference``, ``Mstart_injector`` and ``Mkick`` from the schematic. The core then stays off and ``spec:bias_startup`` fails.

Results
-------

The figures below come from the schematic netlist.

.. list-table:: ``signoff sim signoff/bias.toml biasop --schematic --at temp=-40,27,125``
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
     - 15.14
     - 1.514
     - 2.087
     - 3.130
     - 1.089
     - 0.316
     - 3.14
   * - tt
     - 27
     - 15.02
     - 1.502
     - 2.044
     - 3.065
     - 1.056
     - 0.313
     - 3.08
   * - tt
     - 125
     - 15.11
     - 1.511
     - 2.030
     - 3.044
     - 1.002
     - 0.317
     - 3.06
   * - ss
     - -40
     - 12.90
     - 1.290
     - 1.790
     - 2.685
     - 1.126
     - 0.290
     - 2.69
   * - ss
     - 27
     - 12.91
     - 1.291
     - 1.765
     - 2.648
     - 1.094
     - 0.288
     - 2.66
   * - ss
     - 125
     - 13.05
     - 1.305
     - 1.761
     - 2.641
     - 1.039
     - 0.291
     - 2.65
   * - ff
     - -40
     - 18.26
     - 1.826
     - 2.497
     - 3.745
     - 1.061
     - 0.352
     - 3.76
   * - ff
     - 27
     - 17.93
     - 1.793
     - 2.424
     - 3.636
     - 1.025
     - 0.347
     - 3.65
   * - ff
     - 125
     - 17.93
     - 1.793
     - 2.395
     - 3.593
     - 0.973
     - 0.351
     - 3.61
   * - sf
     - -40
     - 15.12
     - 1.512
     - 2.090
     - 3.135
     - 1.123
     - 0.318
     - 3.15
   * - sf
     - 27
     - 15.00
     - 1.500
     - 2.046
     - 3.069
     - 1.089
     - 0.315
     - 3.08
   * - sf
     - 125
     - 15.10
     - 1.510
     - 2.032
     - 3.047
     - 1.035
     - 0.319
     - 3.06
   * - fs
     - -40
     - 15.17
     - 1.517
     - 2.084
     - 3.127
     - 1.055
     - 0.315
     - 3.14
   * - fs
     - 27
     - 15.04
     - 1.504
     - 2.042
     - 3.063
     - 1.022
     - 0.311
     - 3.07
   * - fs
     - 125
     - 15.12
     - 1.512
     - 2.028
     - 3.042
     - 0.969
     - 0.315
     - 3.05

The tails shift with the ``rsil`` corner, by -14% at ss (``wcs``, 7.98 Ω/sq) and +19% at ff (``bcs``, 6.02 Ω/sq), and ``itail2`` equals ``itail1`` in every run. ``iboost2`` equals ``iboost1``. The ss and ff corners run at 3.0 and 3.6 V.

.. list-table:: ``signoff sim signoff/bias.toml ramp --schematic``, every run at 3.3 V
   :header-rows: 1

   * - Corner
     - ``started`` at -40, 27, 125 °C
     - ``t_start_us`` at -40 °C
     - at 27 °C
     - at 125 °C
   * - tt
     - 1, 1, 1
     - 0.48
     - 0.58
     - 0.77
   * - ss
     - 1, 1, 1
     - 0.48
     - 0.50
     - 0.59
   * - ff
     - 1, 1, 1
     - 0.87
     - 0.95
     - 1.23
   * - sf
     - 1, 1, 1
     - 0.46
     - 0.57
     - 0.77
   * - fs
     - 1, 1, 1
     - 0.50
     - 0.57
     - 0.76

On the 100 µs ramp every output is within its band before the ramp ends, so ``t_start_us`` comes from the 1 µs ramp.

.. list-table:: ``signoff sim signoff/bias.toml biasline --schematic`` and ``signoff sim signoff/bias.toml biastemp --schematic``
   :header-rows: 1

   * - Corner
     - ``spread_pct`` (%)
     - ``tail_dev_pct`` (%)
   * - tt
     - 1.06
     - +0.80
   * - ss
     - 0.92
     - +1.14
   * - ff
     - 1.10
     - +1.83
   * - sf
     - 1.08
     - +0.76
   * - fs
     - 1.05
     - +0.85

With the patch of the fault ``no_startup`` applied and the schematic netlisted again, ``signoff sim signoff/bias.toml ramp --schematic`` prints ``started = 0`` in all 15 runs. At ff and 125 °C the core then starts from leakage alone, 124 µs after the 100 µs ramp ends, which is still too late for the band.

Layout
------

The layout places the seven mirror sets and ``resarray_bias`` in one top cell and wires them as the schematic does. Every port is labelled on metal in the top cell, and so are ``nmos_gate``, ``pmos_gate`` and ``start``, so that benches can probe them on the extracted netlist. The patch of ``no_startup`` then also removes ``mirror_bias_start`` and ``mirror_bias_kick`` from the layout.
