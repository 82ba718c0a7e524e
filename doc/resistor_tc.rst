Resistor temperature study
==========================

The resistor arms of ``wien_osc`` set its frequency, so their temperature coefficient goes straight into the ``tempco`` row. This study measures how far a string of short ``rppd`` units, with or without a small ``rsil`` section, can cancel its own slope over -40 to 125 °C. It chooses the candidate mixes of unit length and ``rsil`` share that the oscillator study then compares on the whole oscillator.

Design
------

An ``rppd`` unit is a salicide-blocked body between two contact heads. The kit models both parts with ``r3_cmc``. The body has a sheet resistance of 260 Ω/sq at tt, a linear coefficient of +170 ppm/°C and a quadratic coefficient of 0.4 ppm/°C². Each head adds 35 Ω·µm divided by the drawn width and falls with temperature at -950 ppm/°C. The model widens the body by 6 nm in the subcircuit and by another 6 nm in the model card, so a unit of drawn width ``w`` and length ``l`` has the resistance

.. math::

   R(T) = \frac{260\,l}{w + 0.012} \left(1 + 170\cdot10^{-6}\,\Delta T + 0.4\cdot10^{-6}\,\Delta T^2\right)
        + \frac{70}{w} \left(1 - 950\cdot10^{-6}\,\Delta T\right)

with lengths in µm, ``ΔT = T - 27 °C`` and the model's nominal temperature of 27 °C. A long unit takes the slope of its body. In a short unit the heads carry a larger share of the resistance and pull the slope down, so that it crosses zero near 3 squares and turns negative below. The table gives the units of the study at w 0.5 µm, with the linear and quadratic coefficients of the whole unit at 27 °C.

.. list-table::
   :header-rows: 1

   * - Length (µm)
     - Squares
     - Body (Ω)
     - Heads (Ω)
     - R at 27 °C (Ω)
     - Linear (ppm/°C)
     - Quadratic (ppm/°C²)
   * - 1.0
     - 2
     - 507.8
     - 140
     - 647.8
     - -72.0
     - 0.314
   * - 1.25
     - 2.5
     - 634.8
     - 140
     - 774.8
     - -32.4
     - 0.328
   * - 1.5
     - 3
     - 761.7
     - 140
     - 901.7
     - -3.9
     - 0.338
   * - 2.0
     - 4
     - 1015.6
     - 140
     - 1155.6
     - +34.3
     - 0.352

``rsil`` has 7 Ω/sq at tt and +3100 ppm/°C with 0.3 ppm/°C² on body and heads alike, and its heads add 4.5 Ω·µm divided by the drawn width. A few percent of ``rsil`` in series therefore lifts the slope of a string of short units by a known amount. The ``rsil`` unit of each cell is sized so that 8 units make about 5% of the string, and the strings hold 0, 2, 4 and 8 of them.

The quadratic term cannot be cancelled by a linear one. The window reaches 67 °C below the reference and 98 °C above it, and the best linear slope makes both ends equal, which happens at a slope of -31 times the quadratic coefficient. The box coefficient then falls to 41.25 times the quadratic coefficient, 13 to 15 ppm/°C for these units, and no mix of ``rppd`` and ``rsil`` can go lower.

Box coefficient
---------------

The box coefficient of a quantity ``X`` over the window from ``Tmin`` to ``Tmax`` is

.. math::

   TC_{box} = \frac{X_{max} - X_{min}}{X(27\,°C)\,(T_{max} - T_{min})} \cdot 10^6 \ \mathrm{ppm/°C}

where the maximum and minimum are taken over the samples inside the window. The reference is the value at 27 °C, not the mean, and it is interpolated linearly where 27 °C is not a sample. The window of this study is -40 to 125 °C. ``spec/boxtc.py`` computes it in ``box_coefficient``, which the oscillator's ``tempco`` bench uses as well, with its own window.

The function refuses samples that do not span the window (within 1 m°C), fewer than three samples, temperatures that do not rise strictly, values that are not finite and a reference value that is not positive. Given a largest step, it also refuses a sweep with a wider gap between neighbouring samples inside the window. The study allows 5 °C.

Cells and bench
---------------

The four cells are sets of ``cells/resarray.tcl``. Each holds four strings of 16 ``rppd`` units of w 0.5 µm, the second to fourth with 2, 4 and 8 ``rsil`` units of w 0.5 µm in series, interleaved in two rows.

.. list-table::
   :header-rows: 1

   * - Cell
     - ``rppd`` unit (µm)
     - ``rsil`` unit (µm)
   * - ``resarray_tc_2sq``
     - 0.5 × 1.0
     - 0.5 × 3.7
   * - ``resarray_tc_2p5sq``
     - 0.5 × 1.25
     - 0.5 × 4.69
   * - ``resarray_tc_3sq``
     - 0.5 × 1.5
     - 0.5 × 5.68
   * - ``resarray_tc_4sq``
     - 0.5 × 2.0
     - 0.5 × 7.64

.. list-table::
   :header-rows: 1

   * - Port
     - Use in the bench
   * - ``p1`` to ``p4``
     - one end of strings 1 to 4, held at 1 V
   * - ``n1`` to ``n4``
     - other end of strings 1 to 4, at ground
   * - ``sub``
     - substrate, at ground

``bench/restc.sp`` instantiates the four cells, holds every string at 1 V and sweeps the temperature from -40 to 125 °C in steps of 1 °C with ``dc temp``. It takes each string's resistance from the current of its source and writes them with ``wrdata`` into ``restc.dat`` in the run folder, one temperature column and one column per string. The deck has no supply, since the strings are passive. The post script ``python3 spec/restc.py`` reads ``$SIGNOFF_DIR/restc.dat``, or a file named on its command line, and prints these figures and nothing else.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - ``tc_ppm_CELL_rsilN``
     - ppm/°C
     - box coefficient of the string of cell ``CELL`` with ``N`` ``rsil`` units, N = 0, 2, 4, 8
   * - ``rsil_pct_CELL_rsilN``
     - percent
     - ``rsil`` share of that string at 27 °C, N = 2, 4, 8

The ``rsil`` share is ``1 - R0/RN`` at 27 °C, where ``R0`` is the string of the same cell without ``rsil``, since every string of a cell holds the same ``rppd`` units. A missing or empty file, a header without the 16 columns, a line with a wrong number of fields or a field that is not a number, a sweep that does not reach both ends of the window and a gap wider than the allowed step all stop the script with a message that names the file. It then exits with status 1 and prints no figure.

Each figure is a stretch row of ``signoff/prims.toml`` named ``restc_CELL_rsilN`` without a limit, so it is printed at every corner and gates nothing.

Results
-------

The figures were made by ``signoff run signoff/scratch_spec.toml --only drc,lvs,pex,spec -v`` with signoff 1.6c. The working configuration ``scratch_spec.toml`` is not kept in the repository. It includes ``signoff/prims.limits.toml``, lists the cells and rows of ``signoff/prims.toml`` and adds the ``restc`` bench and its 16 rows. All four cells passed DRC and LVS with 82 devices and 9 ports each. The netlists were extracted with the default ``parasitics = "c"``, which holds the wiring capacitance and no wiring resistance. The last column comes from a run with wiring resistance, which is described in `Wiring resistance`_.

The corners of ``prims.limits.toml`` change the resistors only at ss (``wcs``) and ff (``bcs``). The kit scales the sheet resistance there and not the heads, so the share of the heads and with it the slope move. The column over the corners gives the least and greatest figure of the five corners.

.. list-table::
   :header-rows: 1

   * - Unit
     - ``rsil`` units
     - ``rsil`` share (%)
     - tt (ppm/°C)
     - Over the corners (ppm/°C)
     - tt with wiring (ppm/°C)
   * - 2 sq
     - 0
     -
     - 62.3
     - 44.9 to 83.1
     - 35.0
   * - 2 sq
     - 2
     - 1.29
     - 25.8
     - 14.7 to 43.3
     - 15.1
   * - 2 sq
     - 4
     - 2.55
     - 23.9
     - 14.6 to 38.7
     - 25.3
   * - 2 sq
     - 8
     - 4.97
     - 95.4
     - 71.6 to 115.7
     - 73.6
   * - 2.5 sq
     - 0
     -
     - 26.9
     - 17.3 to 41.2
     - 12.9
   * - 2.5 sq
     - 2
     - 1.29
     - 24.2
     - 13.7 to 36.4
     - 31.8
   * - 2.5 sq
     - 4
     - 2.55
     - 57.7
     - 38.7 to 74.7
     - 58.2
   * - 2.5 sq
     - 8
     - 4.98
     - 133.6
     - 111.8 to 152.0
     - 112.7
   * - 3 sq
     - 0
     -
     - 17.4
     - 17.4 to 26.1
     - 28.4
   * - 3 sq
     - 2
     - 1.29
     - 47.1
     - 32.3 to 61.3
     - 55.1
   * - 3 sq
     - 4
     - 2.55
     - 85.8
     - 67.5 to 101.2
     - 84.8
   * - 3 sq
     - 8
     - 4.98
     - 161.0
     - 140.9 to 177.9
     - 141.4
   * - 4 sq
     - 0
     -
     - 45.9
     - 34.8 to 56.3
     - 58.0
   * - 4 sq
     - 2
     - 1.29
     - 84.7
     - 70.4 to 96.8
     - 90.0
   * - 4 sq
     - 4
     - 2.55
     - 123.3
     - 107.8 to 136.3
     - 121.0
   * - 4 sq
     - 8
     - 4.97
     - 197.5
     - 179.9 to 212.1
     - 180.3

The strings without ``rsil`` agree with the unit formula above to 0.01 ppm/°C, since the extracted netlist adds only capacitance to the units. ``tests/test_restc.py`` checks the formula against a plain ngspice run of single kit units (2 and 3 squares of ``rppd`` and the ``rsil`` unit of ``resarray_tc_2sq``). The box coefficients agree within 2% and the resistances at 27 °C within 0.1%.

Best mixes
----------

Without wiring resistance the three lowest figures at tt belong to 3-square units without ``rsil`` (17.4 ppm/°C), 2-square units with 4 ``rsil`` units (23.9 ppm/°C) and 2.5-square units with 2 ``rsil`` units (24.2 ppm/°C). The same three are lowest in their greatest figure over the corners. The 3-square string is close to the floor set by the quadratic term, and it is the unit that the oscillator arms already use. Between 2 and 4 ``rsil`` units of the 2-square string lies a share near 2% that would reach the floor as well, but the study has no string there.

Wiring resistance
-----------------

The last column was made by ``signoff run signoff/scratch_spec_rc.toml --only drc,lvs,pex,spec -v``, whose configuration equals ``scratch_spec.toml`` with ``parasitics = "rc"`` added to ``[library]``. In these netlists every string gains 0.9 to 1.3 kΩ, 5 to 11% of its resistance, from the poly contacts, vias and metal that join the units. Magic writes these pieces as plain resistors without a temperature coefficient. It also sets ``postsim=1`` on the kit devices, which takes 9 Ω out of each head of the model for the contacts that the extraction then supplies. The figures in the last column therefore dilute the slope with a resistance that does not change with temperature. The kit's ``Rparasitic`` model gives metal +3530 ppm/°C, and none of its models gives the contacts and vias a coefficient. The order of the last column differs from the table without wiring. The lowest are then 2.5-square units without ``rsil`` (12.9 ppm/°C) and 2-square units with 2 ``rsil`` units (15.1 ppm/°C), and the 3-square string rises to 28.4 ppm/°C.

Neither column is the silicon figure. A wiring share of 6% with the coefficient of metal would add about 200 ppm/°C of slope, far more than the differences between the leading mixes. The choice of the mixes for the oscillator study should therefore wait until the wiring of the arms and its coefficient are settled.

Oscillator study
----------------

The oscillator adds slopes of its own to that of its arms, from the MIM capacitors, from the node parasitics and from the phase of the transconductor, so the mix with the lowest resistor figure need not give the lowest frequency figure. ``make study`` therefore runs the ``tempco`` bench of the oscillator, at tt on the schematic, once for each of six variants of ``wien_res``, and prints the box coefficient of the frequency from -20 to 85 °C, which is the window of the ``tempco`` row.

Each variant is a set of ``blocks/wien/study.tcl``, built apart into ``build/study``. It is ``resarray_wien`` with 0, 1, 2, 3, 4 or 8 ``rsil`` units of 0.5/10 µm added to each of its four arms, and its other strings as they are. The generator puts an even count in two rows, so the odd counts are drawn as twice as many units of 0.5/5 µm. ``blocks/wien/study.py`` copies the schematic netlists of ``signoff/wien.toml``'s cells with the variant's array in place of ``resarray_wien``, writes a configuration that points at them, and runs ``signoff sim`` on the ``tempco`` bench for each, three at a time.

The study was run twice. The first run, on arms of 42 units of 0.5/1.5 µm, gave the lowest coefficient without ``rsil``. The arms then lost their two ``rsil`` units, and their ``rppd`` units grew to 1.515 µm to keep each arm at 38.2 kΩ. The table is the second run, ``make study`` on the arms as they are now committed, whose variants therefore hold 1.515 µm units.

.. list-table::
   :header-rows: 1

   * - ``rsil`` units per arm
     - ``rsil`` share (%)
     - f at -20 °C (MHz)
     - f at 27 °C (MHz)
     - f at 85 °C (MHz)
     - ``tc_ppm`` (ppm/°C)
   * - 0
     - 0
     - 6.29800
     - 6.28534
     - 6.25734
     - 61.6
   * - 1
     - 0.44
     - 6.26963
     - 6.25305
     - 6.22035
     - 75.1
   * - 2
     - 0.79
     - 6.24742
     - 6.22776
     - 6.19121
     - 86.0
   * - 3
     - 1.32
     - 6.21281
     - 6.18868
     - 6.14645
     - 102.1
   * - 4
     - 1.57
     - 6.19604
     - 6.16985
     - 6.12497
     - 109.7
   * - 8
     - 3.10
     - 6.09674
     - 6.05790
     - 5.99749
     - 156.0

The frequency falls with temperature in every variant, and each ``rsil`` unit makes it fall faster, so the lowest coefficient lies at no ``rsil``. The oscillator without ``rsil`` still falls by about 60 ppm/°C, with a slope that grows from -33 ppm/°C between -20 and 0 °C to -84 ppm/°C between 50 and 85 °C. ``wien_res`` takes the arms without ``rsil``. A mix of ``rsil`` and ``rppd`` cannot lower the figure further, since ``rsil`` only adds a positive slope to the arms. Cancelling the oscillator's own slope needs arms with a negative slope, such as the shorter ``rppd`` units of the tables above (-32 ppm/°C at 2.5 squares and -72 ppm/°C at 2 squares). The same array also holds ``Rs`` and the bridge segments of the transconductor, whose unit counts centre its start-up gain, so a shorter unit is a change to the transconductor as well and was not tried.

The ``rsil`` share in the table is the hand value from the unit formulas of this page, 152.6 Ω for a 0.5/10 µm unit and 85.3 Ω for a 0.5/5 µm unit, heads included, against 909.3 Ω for an ``rppd`` unit. The steps agree with the hand slope. A share ``s`` of ``rsil`` at +3100 ppm/°C lifts the arms' slope by about ``3100 s`` and lowers the frequency's by the same, which widens a falling box by as much. Two units, 0.79%, give 24.6 ppm/°C by hand against 24.3 ppm/°C between the first and third rows of the table, and eight units, 3.10%, give 96.0 ppm/°C against 94.4 ppm/°C.

Not run
-------

The oscillator study ran at tt on the schematic netlists only. Its repeat on the extracted oscillator, with the best mix and its neighbours, is part of the oscillator's last step. The resistor study was run at the five corners of ``prims.limits.toml`` only, without the crossing corners and without mismatch. Self-heating is off in the kit's resistor subcircuits and stays off here. The temperature coefficient of the contacts and vias was not modelled, and no string between 2 and 4 ``rsil`` units or with other widths was built in the resistor study.
