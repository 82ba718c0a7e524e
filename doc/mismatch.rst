Mismatch
========

The ratio and offset rows of ``signoff/prims.toml`` judge each cell at the five corners with nominal devices, so they see only the systematic errors of the layout and the bench. Where matching matters, a second row judges the random mismatch of the same figure. It runs the bench on the extracted cell with the kit's mismatch models at tt for 20 samples with the fixed seeds of ``signoff``, and takes the standard deviation of the figure over the samples (``samples = 20``, ``statistic = "sigma"``). The nominal rows are unchanged.

Kit models
----------

``signoff`` loads the ``_mismatch`` sections of the kit's corner libraries for the samples. Every kit device draws its own random values, so every finger and every unit of a cell is an independent sample.

.. list-table::
   :header-rows: 1

   * - Device
     - Spread per instance
     - Kit file
   * - ``sg13_hv_nmos``
     - threshold 7 mV·µm and current factor 0.5 %·µm over the square root of the finger's W·L, width and length 3 nm each
     - ``sg13g2_moshv_mismatch.lib``, ``sg13g2_moshv_mod_mismatch.lib``
   * - ``sg13_hv_pmos``
     - threshold 4.5 mV·µm and current factor 0.4 %·µm over the square root of W·L, width and length 3 nm each
     - the same
   * - ``rppd``
     - sheet resistance 1.5 %·µm over the square root of L·W, width 0.01 µm^1.5 over the square root of L, length 0.01 µm^1.5 over the square root of W, on the body only
     - ``resistors_mod_mismatch.lib``
   * - ``rsil``
     - sheet resistance 1.2 %·µm, width and length as for ``rppd``
     - the same
   * - ``cap_cmim``
     - capacitance 1 %·µm over the square root of W·L
     - ``capacitors_mod_mismatch.lib``

The MOS spreads act per instance, and each finger of a library cell is its own instance with ``ng=1``. A branch of N fingers therefore averages N independent thresholds. The two passive spreads were checked because a spread held in a global ``.param`` would be shared by all units and would give no mismatch between them. They are not global. The resistor's spread numbers are instance parameters of each ``rppd`` and ``rsil``, and the capacitor's is a ``.param`` inside the ``cap_cmim`` subcircuit, which ngspice draws again for every instance. The sample runs confirm it, with sigmas of 0.39 % to 0.47 % between the resistor arms and 0.066 % to 0.089 % between the capacitor arms.

Figures
-------

A figure that a deck prints several times under one name pools all its values over the samples, so a mirror's one sigma would mix outputs of different sizes. ``bench/mirror_bias.sp`` (written by ``bench/mirror_bias.py``) therefore prints each output's error a second time under its own name, ``err_pct_SET_outK``. ``bench/mirror_centroid.sp`` and ``bench/mirror_interdigitated.sp`` do the same for ``cc_tail`` and ``id_tail``. The nominal rows keep the shared name. The offset benches of the pairs and the ratio benches of the arrays print each figure once already.

The rows cover the outputs of the bias block's mirrors that set a current in ``bias_gen``. The sink's second output, which pulls the start-up node down, and the sets ``mirror_bias_cascode``, ``mirror_bias_start``, ``mirror_bias_replica``, ``mirror_bias_kick`` and ``mirror_bias_drop`` have no sigma row, since no current of the block depends on their ratio. The outputs of the replica and of the start-up path's drop diode are tied to their inputs, and the capacitor set carries no current. ``mirror_cc_tail`` and ``mirror_id_tail`` are the two styles of the same tail mirror.

Hand figures
------------

``spec/mismatch.py`` computes a hand sigma for every row. It reads the spreads from the kit's model files under ``$PDK_ROOT``, and the finger and unit sizes and counts from the cell's netlist in ``build/spice``. For a mirror output with ``Nin`` reference fingers and ``Nout`` output fingers of W·L, and a pair of ``Na`` and ``Nb`` fingers,

* ``sigma(dVt)^2 = A_Vt^2 / (W L) (1/Nin + 1/Nout)``, with ``A_Vt`` the kit's threshold spread per instance,
* ``sigma(dβ/β)^2 = (A_β^2 / (W L) + (dW/W)^2 + (dL/L)^2) (1/Nin + 1/Nout)``,
* mirror, in %: ``sigma(dI/I)^2 = (gm/Id)^2 sigma(dVt)^2 + sigma(dβ/β)^2``,
* pair, in mV: ``sigma(Vos)^2 = sigma(dVt)^2 + (Id/gm)^2 sigma(dβ/β)^2``, with ``Na`` and ``Nb`` in place of ``Nin`` and ``Nout``.

``gm/Id`` is taken from an operating point that the script runs itself. It copies the circuit of the row's bench deck, includes the schematic cells and the kit's ``mos_tt`` models at the tt corner of ``signoff/prims.limits.toml``, and prints ``gm`` and ``ids`` of one finger of each compared branch. Each bench runs in its own folder ``build/mismatch/BENCH``, with the kit's ``.spiceinit`` beside the deck and one ngspice thread. The threshold change with length, which the kit's length spread adds in short devices, is left out.

For a resistor string the spreads act on the body of each unit, ``rsh L/W``, and not on its two contact heads, which the kit gives as ``rzspec/W`` each. The sigma of a ratio of two strings is the root sum of their relative variances. For a capacitor group each unit counts with its area and edge capacitance, and the same root sum gives the sigma of a ratio of two groups.

The script stops with status 1 and a message that names the file and the parameter when a model file is missing or a spread does not parse, when a cell netlist or a finger is missing, when ngspice fails, and when the rows with samples in ``signoff/prims.toml`` differ from the rows that it knows.

Limits
------

Each row's limit is 1.5 times its hand sigma, rounded up to two digits, and the reason of the row quotes the hand figure and the sizes. The limit is thus the matching that the cell's area should give. A sigma of 20 samples exceeds 1.5 times the true sigma by chance with a probability of 0.14 %, so a row that fails points to the cell, its bench or the hand figure.

Results
-------

The hand sigmas come from ``python3 spec/mismatch.py --hand``. The areas and the sigmas of 20 samples come from ``signoff run signoff/prims.toml``, in which every row below passed. The sigmas of 200 samples come from ``signoff sim signoff/prims.toml BENCH --samples 200`` for each of the seven benches, on the extracted cells, and show how far the 20-sample figures scatter.

.. list-table::
   :header-rows: 1

   * - Row
     - Cell
     - Area (µm²)
     - Hand
     - 20 samples
     - 200 samples
     - Limit
   * - ``mirror_bias_sink_out1_sigma``
     - ``mirror_bias_sink``
     - 830
     - 3.11 %
     - 3.74 %
     - 3.25 %
     - 4.7 %
   * - ``mirror_bias_core_out1_sigma``
     - ``mirror_bias_core``
     - 1,352
     - 2.14 %
     - 2.20 %
     - 2.23 %
     - 3.3 %
   * - ``mirror_bias_source_out1_sigma``
     - ``mirror_bias_source``
     - 2,139
     - 0.954 %
     - 1.18 %
     - 0.959 %
     - 1.5 %
   * - ``mirror_bias_source_out2_sigma``
     - ``mirror_bias_source``
     - 2,139
     - 0.779 %
     - 0.765 %
     - 0.767 %
     - 1.2 %
   * - ``mirror_bias_source_out3_sigma``
     - ``mirror_bias_source``
     - 2,139
     - 0.779 %
     - 0.782 %
     - 0.767 %
     - 1.2 %
   * - ``mirror_bias_source_out4_sigma``
     - ``mirror_bias_source``
     - 2,139
     - 0.954 %
     - 1.03 %
     - 1.01 %
     - 1.5 %
   * - ``mirror_cc_tail_out1_sigma``
     - ``mirror_cc_tail``
     - 987
     - 1.88 %
     - 1.89 %
     - 1.70 %
     - 2.9 %
   * - ``mirror_cc_tail_out2_sigma``
     - ``mirror_cc_tail``
     - 987
     - 1.88 %
     - 1.82 %
     - 1.81 %
     - 2.9 %
   * - ``mirror_id_tail_out1_sigma``
     - ``mirror_id_tail``
     - 854
     - 1.88 %
     - 2.00 %
     - 2.01 %
     - 2.9 %
   * - ``mirror_id_tail_out2_sigma``
     - ``mirror_id_tail``
     - 854
     - 1.88 %
     - 2.01 %
     - 1.84 %
     - 2.9 %
   * - ``diffpair_osc_offset_sigma``
     - ``diffpair_osc``
     - 415
     - 3.14 mV
     - 3.61 mV
     - 3.30 mV
     - 4.8 mV
   * - ``diffpair_large_p_offset_sigma``
     - ``diffpair_large_p``
     - 1,263
     - 0.594 mV
     - 0.509 mV
     - 0.648 mV
     - 0.9 mV
   * - ``resarray_osc_arm2_sigma``
     - ``resarray_osc``
     - 6,890
     - 0.470 %
     - 0.474 %
     - 0.485 %
     - 0.71 %
   * - ``resarray_osc_arm3_sigma``
     - ``resarray_osc``
     - 6,890
     - 0.470 %
     - 0.394 %
     - 0.441 %
     - 0.71 %
   * - ``resarray_osc_arm4_sigma``
     - ``resarray_osc``
     - 6,890
     - 0.470 %
     - 0.446 %
     - 0.472 %
     - 0.71 %
   * - ``caparray_osc_ratio_sigma``
     - ``caparray_osc``
     - 6,328
     - 0.070 %
     - 0.089 %
     - 0.073 %
     - 0.11 %
   * - ``caparray_osc_arms_sigma``
     - ``caparray_osc``
     - 6,328
     - 0.070 %
     - 0.066 %
     - 0.063 %
     - 0.11 %

The two rows of ``caparray_osc`` give the hand figure for the trim units of 4.68 µm that the oscillator now uses, while their 20-sample and 200-sample figures were measured with the earlier 5.36 µm units, for which the hand figure was 0.069 %. The 20-sample rows are run again by every ``make signoff``.

The hand figures use ``gm/Id`` of 22.9 /V in the sink, 24.4 /V in the core, 11.9 /V in the source mirror, 13.1 /V in the tail mirrors, 22.6 /V in ``diffpair_osc`` and 8.2 /V in ``diffpair_large_p``. The 200-sample sigmas lie within 0.90 to 1.09 times the hand figures. By the formulas above, most of the sigma of ``itail`` (``mirror_bias_source`` out2) comes from the source mirror's two-finger reference, whose share of the variance is 1/2 against 1/6 for the six fingers of ``itail``. ``itail`` and ``ireg`` share that error and move together.

The samples add 140 runs to ``signoff run signoff/prims.toml``. On the 8-core machine where both were timed, the whole run took 23 s before the rows were added and 30 s with them, and its spec check 16 s and 25 s.

Hand comparison
---------------

``make check-mismatch`` runs ``python3 spec/mismatch.py`` after ``make signoff``. It reads the sigma of every row with samples from ``build/signoff/prims/report.json`` and checks that the report gives it as the sigma of the row's samples. It then compares each sigma with the hand figure, prints one line per row, and fails when a ratio of simulated to hand sigma lies outside 0.6 to 1.6, a band that a factor of two leaves at either end. A missing or garbled report, or a row missing from it, fails before any ngspice run. On the run of the table, every row lies within the band, the widest being ``caparray_osc_ratio_sigma`` at 1.30.

``tests/test_mismatch.py`` tests the script on inputs in ``tests/cases``: model files with made-up round spreads and cells with known hand answers, a garbled and a missing parameter and model file, an operating point in weak and strong inversion against the range of ``1/(n UT)``, a failed ngspice run, good, garbled and incomplete reports, ratios just inside and just past each end of the band, and the widest row with the values in both orders.
