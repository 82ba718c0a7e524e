AC benches of the oscillator
============================

Three benches of ``wien_osc`` are small-signal runs. ``ampphase`` measures the transconductor's phase at the oscillation frequency (findings DR9 and DR13 of the design review), ``loopgain`` measures the start-up gain with both cross connections broken (DR2), and ``nodecap`` measures the capacitance on the nodes of the network (DR16). ``nodecap_osc`` is ``nodecap`` with the regulator and the clock buffer on the outputs, and shares its post script. Each deck writes its AC results with ``wrdata`` into its run folder, and a post script in ``spec/`` reads them and prints the figures.

Data files
----------

The decks set ``wr_singlescale`` and ``wr_vecnames`` before ``wrdata``, so that each file starts with a line of names, the first of them ``frequency``. Every column is real. A complex vector is written as two columns, its real part under ``NAME_re`` and its imaginary part under ``NAME_im``. The sweep holds at least two points and covers 6 MHz, either as one of its points or between two of them.

.. list-table::
   :header-rows: 1

   * - Bench
     - File
     - Columns
     - Meaning
   * - ``ampphase``
     - ``ampphase.dat``
     - ``iout_re``, ``iout_im``, ``vin_re``, ``vin_im``
     - differential output current in A, signed so that an ideal transconductor gives 0°, and differential input voltage in V
   * - ``loopgain``
     - ``loopgain.dat``
     - ``gain_re``, ``gain_im``
     - differential loop gain ``T`` with both cross connections broken and driven in antiphase
   * - ``nodecap``
     - ``nodecap.dat``
     - ``N_re``, ``N_im``, ``N_arm`` for each node ``N``
     - voltage of node ``N`` in V per ampere of AC into it, and the capacitance in F of the arms that the bench attaches to it

The nodes of ``nodecap`` come in pairs, one for each half of the oscillator. A file holds one, two or all three pairs, and each pair whole. The oscillator's deck drives the two nodes of a pair in one AC run with 1 A and -1 A, since the halves swing in antiphase, and writes the b node's voltage negated, per ampere into that node. The kit deck of the measurement test drives each node alone. Where a file holds both the gate and the output pairs, ``nodecap.py`` also prints ``load_ff``, ``cx + cn/2`` of each half, half a first.

.. list-table::
   :header-rows: 1

   * - Nodes
     - Where
     - Figure
   * - ``sa``, ``sb``
     - sources of the input pair
     - ``cs_ff``
   * - ``na``, ``nb``
     - gate nodes ``n``
     - ``cn_ff``
   * - ``xa``, ``xb``
     - output nodes ``x``
     - ``cx_ff``

Figures
-------

.. list-table::
   :header-rows: 1

   * - Script
     - Figure
     - Unit
     - Value
   * - ``spec/ampphase.py``
     - ``phase_deg``
     - degree
     - phase of ``iout/vin`` at 6 MHz, from -180 up to 180
   * -
     - ``g_us``
     - µS
     - magnitude of ``iout/vin`` at 6 MHz
   * - ``spec/loopgain.py``
     - ``gain``
     - 1
     - ``|T|`` where ``T`` crosses the positive real axis with its phase falling
   * -
     - ``freq_mhz``
     - MHz
     - frequency of that crossing
   * - ``spec/nodecap.py``
     - ``cs_ff``, ``cn_ff``, ``cx_ff``
     - fF
     - ``Im(Y)/ω`` at 6 MHz less the arms, with ``Y = 1/V``, once for each node of the pair, first ``a`` and then ``b``

Where 6 MHz lies between two sweep points, ``ampphase.py`` takes the magnitude and the phase each linearly in log frequency between them, the phase unwrapped over the whole sweep, and ``nodecap.py`` does the same with the capacitance. A point within one part in a million of 6 MHz is taken as 6 MHz. ``loopgain.py`` unwraps the phase of ``T`` from the lowest frequency and looks for the points where it falls through zero or any other multiple of 360°. Between two sweep points the crossing frequency and ``|T|`` there are taken linearly in log frequency. A phase of exactly zero at a sweep point, with the phase above it before and below it after, is one crossing.

A node whose capacitance comes out negative after the arms are removed is printed as it is, since the arms' value given by the deck is then wrong or the node is not what the designer expects.

Refusals
--------

A script that cannot give a figure prints none and exits with status 1, and ``signoff`` then voids every figure of the run. This happens for a missing, empty, truncated or garbled file, a column that is missing or not a number, and a sweep that does not cover 6 MHz. ``ampphase.py`` also refuses a zero input voltage or output current at any point. ``loopgain.py`` refuses a loop gain that is zero at any point, a phase that never falls through zero inside the sweep, and a phase that falls through zero more than once, because the start-up gain is then undecided. A zero phase at the first or last sweep point is no crossing, since the phase is not seen on both sides of it. ``nodecap.py`` refuses a column of an unknown node, a node that lacks one of its three columns, a node without its partner, a file without any pair, a zero voltage and a capacitance that is not a finite number.

Measurement on kit devices
--------------------------

``tests/cases/nodecap_kit.sp`` checks ``nodecap`` on two kit devices at ``mos_tt`` and ``cap_typ``, 27 °C. Node ``na`` is the top plate of a ``cap_cmim`` of 6.6 × 6.6 µm with its bottom plate on ground. Node ``nb`` is the gate of an ``sg13_hv_nmos`` of 20/0.5 µm with 4 fingers, held at 15 µA in saturation with its drain 0.5 V above its gate and at AC ground. A capacitor of 663 fF hangs on ``nb`` as its arm, like the series arm on node ``n``, and the deck writes its value as ``nb_arm``. ``tests/test_nodecap.py`` runs ngspice on the deck and the post script on its file.

.. list-table::
   :header-rows: 1

   * - Node
     - Hand value
     - Model at the operating point
     - ``nodecap``
     - Tolerance against the hand value
   * - ``na``, ``cap_cmim``
     - 66.40 fF
     -
     - 66.40 fF
     - 2%
   * - ``nb``, ``sg13_hv_nmos`` gate
     - 32.8 fF
     - 30.57 fF
     - 30.57 fF
     - 15%

The capacitor's hand value is the area term of 1.5 fF/µm² and the perimeter term of 40 aF/µm of the kit's ``cmim_core`` model. The gate's hand value adds the channel part, 19.3 fF from the EKV charge model at an inversion coefficient of 0.81, to both overlaps with their fringe and the gate-bulk overlap, 13.5 fF from the oxide and overlap parameters of ``sg13g2_hv_nmos_psp``. The usual two thirds of the channel's oxide capacitance, 27.9 fF, holds only in strong inversion and would put the hand value 36% above the model. The model's value is PSP's ``cgg`` (18.0 fF, the channel part alone), ``cgsol`` and ``cgdol`` and four times ``lp_cgbov``, printed by the deck after its operating point. The test holds ``nodecap`` within 1% of it.

Tests
-----

``tests/test_ampphase.py``, ``tests/test_loopgain.py`` and ``tests/test_nodecap.py`` write synthetic sweeps whose answers are known, with magnitude and phase linear in log frequency where the interpolation must be exact. They place 6 MHz and the loop gain's crossing just inside and just outside the sweep, and give phases that never cross, cross twice or three times, cross once upward as well, pass 180° or start beyond it. Damaged files and bad columns must fail with status 1 and no figure. The nodes of a pair are tested in both orders and with the file's columns reversed.
