Mismatch of the oscillator frequency
====================================

``make mc`` writes this page and ``histogram.svg`` beside it with ``spec/mc_report.py``, from the runs in ``build/signoff/wien.sim.mc/spec/mc``, one run of the ``mc`` bench per mismatch sample at tt and 27 °C on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Samples
     - 500
   * - Mean
     - 6.22090 MHz
   * - Sigma
     - 10.707 kHz
   * - Sigma/mean
     - 0.1721%
   * - Least
     - 6.18329 MHz
   * - Greatest
     - 6.24812 MHz
