Design review
=============

Before design work, the plan of elaprim was read against the specification, with hand calculations and small decks of ideal loads around the kit's devices. No circuit of the project existed then. Each finding below is held by a fix in the plan and by a test or run of the project. The last column says whether that test or run exists in the repository now.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - DR1
     - nSD over ``rppd`` makes Magic and the kit's LVS deck read ``rhigh``, so every unit and every arm would be five times too large and LVS would fail on device type.
     - blocks LVS and every row
     - Only EXTBlock (111/0) is added over resistors, never nSD. ``lib/elaprim/gdsfix.py`` adds it to every resistor body and stops with an error where nSD covers an ``rppd`` body.
     - ``tests/resarray.test`` reads every written GDS with ``tests/gds_layers.py``; ``signoff`` LVS of every ``resarray`` set
     - yes
   * - DR2
     - A loop-gain probe at one gate reads ``A/(6-A)`` because the halves share the degeneration.
     - blocks ``startup_gain``
     - ``loopgain`` breaks both cross connections and drives them in antiphase. The sizing uses ``G = gm/(1 + (gm+gmb) Rs/2)``.
     - ``loopgain`` at every corner; ``sizing.tcl`` against ``loopgain``
     - on the schematic: ``loopgain`` under ``startup_gain`` and ``make check-sizing``
   * - DR3
     - A near-PTAT bias leaves too little tail current at -40 °C for the signal peak, and distortion moves the frequency.
     - blocks ``rc_deviation`` at -40 °C and ss
     - Tails of 15 uA from a beta multiplier whose resistor is at least three quarters ``rsil``, flat within ±5% over temperature.
     - bias tail-current row ``tail_temperature`` in ``signoff/bias.toml``; ``osc`` prints ``ratio_peak_tail``
     - on the schematic: ``tail_temperature`` in ``signoff/bias.toml`` and ``ratio_peak_tail`` of ``osc``, 0.596 to 0.633
   * - DR4
     - The ``regulator_open`` fault left the bridge gate floating, and an open regulator could pass the amplitude row.
     - blocks a required fault
     - The patch ties the bridge gate to ``vss``. A second fault, ``regulator_open_sense``, cuts the sense inputs.
     - the faults ``regulator_open`` and ``regulator_open_sense``
     - on the schematic: both faults, ``regulator_open_sense`` with the detectors held where they draw nothing; they are judged on ``freq_tt`` and ``tempco``, rows of one run each, for CI's time
   * - DR5
     - The phase-noise estimate left out the noise of the four network arms and read about 2.9 dB low.
     - degrades a stretch row
     - ``4kT/R`` sources across each arm in ``pnoise``.
     - ``pnoise`` against equation (22) of the Wien-bridge paper
     - yes on the schematic: ``pnoise`` places ``4kT/R`` across each arm, and ``make check-noise`` compares each term with equation (22); its total is the listed miss ``miss:noise:total``
   * - DR6
     - The MIM corner does not move the node parasitics that the trim removed, which costs more than the budget at ss and ff.
     - blocks ``rc_deviation`` at ss and ff
     - ``cx + cn/2`` at most 18 fF on the extracted netlist, with 3-square ``rppd`` units at w 0.5 um.
     - ``osc`` at ss and ff; crossing runs
     - no
   * - DR7
     - CI was budgeted for 8 cores and would run past 60 minutes on 2.
     - blocks the CI limit
     - Budget in single-core minutes, short ``osc`` and ``mc`` windows, counted fault runs.
     - ``.ci/run`` prints each step's time; a timing under ``taskset -c 0,1`` per block
     - partly
   * - DR8
     - With ``vbn`` fixed at 1.0 V the tail sinks lose their headroom at ss and -40 °C.
     - blocks amplitude and deviation rows at ss
     - ``vbn`` from a replica, the input device's Vgs at the tail current plus 0.3 V.
     - ``osc`` prints ``tail_vds_min_v``; a sizing row
     - on the schematic: ``osc`` ``tail_vds_min_v`` under ``tail_headroom``, 0.346 V at least, and ``tail_margin_v`` under ``tail_saturation``
   * - DR9
     - The input device's gate-drain capacitance adds a phase lag that grows with device size.
     - blocks ``rc_deviation`` with large input devices
     - Input devices of about 20/0.5 um; the trim absorbs the constant lag.
     - an AC bench of ``wien_amp``; ``sizing.tcl`` against it
     - on the schematic: ``ampphase`` under ``amp_phase``, and the phase row of ``make sizing``
   * - DR10
     - Faults could end with no figure: halving the series arm stops the oscillator, and a preset on an unlabelled net is dropped with only a warning.
     - blocks the required faults
     - ``half_cap_array`` halves the parallel arm. Every preset or probed net is labelled in the top cell. A log with a dropped ``.ic`` is a failed run.
     - the fault ``half_cap_array``; a ``spec/`` test on a log with the warning
     - yes for ``half_cap_array`` and the log test; the top cell names every preset and probed net, and the layout labels wait for step 5
   * - DR11
     - No binding row started the oscillator from a supply ramp, and start-up was not run at 125 °C.
     - blocks every row
     - The row ``startup_ok`` at every corner, -40 and 125 °C. The integrator starts at the high-gain end.
     - ``startup`` under ``startup_ok``
     - on the schematic: ``startup`` under ``startup_ok``, started at all ten points, ``t90_us`` at most 3.36 µs; the extracted oscillator waits for its layout
   * - DR12
     - The 20-cycle window of ``osc`` is shorter than a period of the regulation loop, so a ringing regulator reads as settled.
     - degrades every ``osc`` row
     - ``osc`` prints ``amp_drift_pct``; ``startup_ok`` judges settling over 20 us.
     - ``osc`` ``amp_drift_pct``; ``startup_ok``
     - on the schematic: ``osc`` ``amp_drift_pct`` under ``amp_drift``, -0.70% at worst, and ``startup_ok`` with cycle peaks within 0.062% over its last 20 µs

Findings of the review of the first landing
-------------------------------------------

DR13 was read from the extracted ``bias_gen`` and run on a small deck, after the bias block was signed off and before the oscillator was designed. DR14 to DR17 came from a review that hunted faults at limits, errors and mode changes, with small decks of the kit's hv devices.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - DR13
     - The 40-finger tail sinks of ``bias_gen`` put about 370 fF on each source node of the input pair. With the degeneration this leads the transconductance by 3.4° at 6 MHz and moves it by 0.67° over temperature.
     - blocks ``rc_deviation``
     - A local tail mirror of 16 fingers of 0.75/1.5 µm beside the input pair, fed with 3 µA from ``bias_gen``. Each source node at most 50 fF.
     - ``nodecap`` under ``source_cap`` and ``ampphase`` under ``amp_phase``
     - on the schematic; ``amp_phase`` misses at ss and fs at 125 °C
   * - DR14
     - The start-up gain rested on the bridge's on-resistance, which changes 2.0 times over temperature, so ``GR/3`` left its band at both ends.
     - blocks ``startup_gain``
     - The switch sits between two ``rppd`` segments of ``wien_res``, so that resistors set the fully-on degeneration. ``sizing.tcl`` checks the band at 15 points.
     - ``make sizing``; ``loopgain`` under ``startup_gain``
     - on the schematic: 1.249 to 1.566
   * - DR15
     - The ``vbn`` replica gave 0.3 V of tail headroom at DC, 0.23 to 0.26 V at the signal trough.
     - blocks the headroom row
     - The replica's string sets the input device's source at least 0.38 V above ``vss`` at all 15 points, the sink's 0.3 V at the trough plus the swing. ``bias_gen`` was signed off again.
     - ``biasop`` in ``signoff/bias.toml``; the sink rows of ``make sizing``
     - yes, and ``osc`` ``tail_vds_min_v`` on the schematic
   * - DR16
     - The node-capacitance limits were to be read from the extracted netlist, which holds no device capacitance.
     - lets ``rc_deviation`` fail unseen
     - Node capacitance as Im(Y)/ω at 6 MHz at the operating point, devices included, the arms' own admittance removed, tested on a kit MIM capacitor and a kit MOS gate.
     - ``nodecap``; ``tests/test_nodecap.py``
     - on the schematic: ``nodecap_osc`` under ``node_cap``, 19.8 to 20.5 fF; the extracted oscillator waits for its layout
   * - DR17
     - The CI budget came from a deck of about 100 devices, while the oscillator holds 230 to 250.
     - blocks the CI limit
     - A timing of the long benches on the extracted ``bias_gen`` with the schematic cells before they are built.
     - ``.ci/run`` step times under ``taskset -c 0,1``
     - partly: every bench of the schematic timed in ``.ci/run`` under ``taskset -c 0,1``, in the section Run time of the page Oscillator design; the extracted oscillator is not timed yet

Findings of the review of the oscillator on the schematic
---------------------------------------------------------

A later review ran the benches outside CI on what had landed after the oscillator's first three steps: ``startup`` and ``osc`` at crossing corners and with a 100 µs ramp, and ``bias_gen``'s extracted layout with the supply held while the core is off.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - DR19
     - ``bias_gen`` has a stable off state. Its start-up acted only while the supply rose, and with the supply held and the core off the core came back only on its leakage, after 78 to 346 µs at 125 °C and not within 2 s at -40 °C at tt, ss and fs. The oscillator's benches needed ``.nodeset`` guesses and a 1 TΩ shunt on every node.
     - a stopped bias stops the clock until the next power-up
     - A DC start-up path: a pmos diode (``mirror_bias_drop``) and a pmos pair in series (``diffpair_bias_pull``) whose gates sit on ``cref``, from ``vdd`` into the start-up reference at ``start``. With the core off ``cref`` is at ``vss`` and the path feeds 171 to 654 nA into ``start``; once the core runs it carries at most 126 nA, which the sink mirror's pull-down takes.
     - ``restart`` under the row ``restart_time`` (at most 10 µs, every corner, -40 and 125 °C, after a hold from the operating point and after a 5 µs stop), ``biasop`` from zero with no ``.nodeset`` under ``op_from_zero`` and its path current under ``startup_static`` (at most 0.2 µA), all in ``signoff/bias.toml``; ``tests/test_bias_restart.py``
     - yes, on the extracted ``bias_gen``: back within 30% 0.61 to 8.05 µs after the release, every operating point from zero on the running core, the path at 0.04 to 126 nA. The oscillator's benches keep ``bias_gen``'s guesses, since beside ``wien_amp`` and ``wien_res`` an operating point from zero can still end with ``vbn`` at 0.05 V (``miss:wien:op_from_zero``), and the 1 TΩ shunt, without which the ``osc`` transient under ``regulator_open_sense`` stopped at ff and 125 °C
   * - DR18
     - The first burst of a supply-ramp start reached 1.4 to 2.0 V. The detectors, mirrored four times, pulled the bridge gate down by up to 0.4 V while ``vbn`` was still high from the ramp, and the envelope fell to 0.1 mV at sf and -40 °C and to 24 mV at ss and -40 °C before it grew again. ``envelope_min_ratio`` read 0.0001 to 0.15 at four of the ten start-up points.
     - a regulator that throws the amplitude away after a large disturbance
     - ``xlimit``, an nmos of 2/2.5 µm on the tail line in series with the pull-down, caps the integrator's discharge (finding DR23), and string 2 grows from 6 to 18 units, so that the limited current's drop across it is the proportional path that lets go when the peaks fall. The integrator slews down for 7 to 14 µs after the ramp and the envelope settles from above.
     - ``startup`` under the own row ``envelope_min_ratio`` (at least 0.3, every corner, -40 and 125 °C); ``regloop`` against ``make sizing`` in ``make check-sizing``; the burst rows of ``make sizing``
     - yes, on the schematic: ``envelope_min_ratio`` 0.9997 or more at all ten points; the sizing's loop meets ``regloop`` at tt and 27 °C only (``miss:sizing:regulator_loop``)
   * - DR4
     - ``regulator_open`` was judged on ``freq_tt`` and ``regulator_open_sense`` on ``tempco``, where the specification names the amplitude row for a patch that opens the regulator's feedback.
     - a required fault judged on another row
     - Both faults go back to ``fails = "spec:amplitude"``. The dead oscillator prints its small amplitude, and the open sense drives full gain, where the pair alone limits the amplitude to 0.78 to 1.07 V, above 0.8 V at 14 of 15 points in ``signoff run signoff/wien.toml --only faults``. The dead oscillator gave 1.5 to 6.1 nV.
     - the [[fault]] entries of ``signoff/wien.toml``
     - yes, on the schematic
   * - DR25
     - With the extracted ``resarray_wien`` and ``caparray_osc`` in place, the frequency at tt falls below its row and ``rc_deviation`` and ``tempco`` fail.
     - blocks three binding rows
     - none chosen yet
     - ``osc`` and ``tempco`` on the extracted oscillator
     - no

Cases of the second review
--------------------------

A second review read the plan and the specification again and raised two cases, without simulation. Each is kept here with the state of the part it concerns.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 22 8

   * - Case
     - Failing case
     - Rule taken into the design
     - Test or run
     - State
   * - R2.1
     - No bench looks at ``clk``, the only loadable output. A squaring stage with too much offset or too little gain leaves ``clk`` stuck or missing cycles while the sine, and every row computed from it, passes.
     - ``osc.freq_mhz`` is computed from the crossings of ``clk`` through ``vdd/2`` with its 50 fF load, and has no value unless ``clk`` swings to within 10% of both rails in every cycle. ``startup.started`` needs the same.
     - ``osc`` and ``startup`` benches of ``wien_osc``
     - yes on the schematic: ``osc.freq_mhz`` counts its cycles on ``clk`` and times them on the outputs, and ``startup.started`` checks ``clk`` in every cycle, with ``tests/test_osc.py`` and ``tests/test_startup.py``
   * - R2.2
     - ``ramp.started`` was 1 when every output touched one fifth of its design current within 50 us, so a bias that collapses afterwards, or that the start-up branch holds at a quarter of its current, was signed off.
     - ``started`` is 1 only if every output lies within 30% of its design value 50 us after the ramp's end and stays there for a further 20 us, for both ramps.
     - ``spec/ramp.py`` under the row ``bias_startup``; ``tests/test_bias_post.py`` holds the band at 29% and 31% and the hold just met and just missed
     - fixed

Cases of the review of the first landing
----------------------------------------

The first landing was tried as a user and as CI would run it. Parameter sets were drawn at random inside the documented range of each generator and run through the kit's DRC and LVS, and the library was loaded from a folder outside the repository. Four repairs followed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 22 8

   * - Case
     - Failing case
     - Rule taken into the design
     - Test or run
     - State
   * - R3.1
     - A ring-less ``pmos`` diffpair of 4 x 7.63/2.04 um per device was accepted and failed LU.a, since its upper row lay more than 20 um from the one tap bar below the array. ``diffpair`` checked neither latch-up rule, and ``mirror`` checked only LU.b.
     - A ring-less ``mirror`` or ``diffpair`` whose lower tap strip leaves any diffusion more than 20 um away gets a second strip above the array, joined to the first on Metal1. A dict that two strips cannot serve is refused with the rule and the distance.
     - sets ``diffpair_latchup_pmos``, ``diffpair_latchup_nmos``, ``mirror_cc_p8_latchup`` and ``mirror_cc_n2_latchup`` under the kit's DRC in ``signoff/prims.toml``; ``tests/guardring.test`` holds the reach just inside and just past 20 um with one and two strips
     - fixed
   * - R3.2
     - ``.ci/run`` called ``make test`` and ``make signoff`` instead of the README's ``make check``, so the layout check ran on the built cells only as the clean run of its faults.
     - ``.ci/run`` runs ``make check``, which prints the time of each of its steps.
     - ``.ci/run``
     - fixed
   * - R3.3
     - The mirror, pair and array rows were nominal only, and no mismatch sample had been run.
     - Rows of 20 fixed-seed mismatch samples on the cells where matching matters, each with the sigma that a designer quotes and a limit set from the cell's area.
     - mismatch rows of ``signoff/prims.toml`` and ``make check-mismatch``
     - fixed
   * - R3.4
     - A product team's script outside the repository stopped at a variable that only ``lib/elaprim/build.tcl`` set, and its views would have gone into the library's own ``build/`` folder.
     - The package finds Python itself, writes every view under a folder that the caller names, and leaves nothing else behind.
     - ``tests/test_outside_use.py`` runs it from a scratch folder with a read-only copy of the library
     - fixed
