Generator library
=================

Each generator of elaprim is a Tcl procedure ``elaprim::NAME`` that takes a cell name and one parameter dict. It checks the dict, draws the cell in Magic from the kit's device generators, wires and labels every port on metal in the top cell, and writes four views from the same dict.

.. list-table::
   :header-rows: 1

   * - View
     - File
   * - Magic layout
     - ``build/mag/CELL.mag``, with the kit device cells beside it
   * - GDS
     - ``build/gds/CELL.gds``
   * - SPICE subcircuit
     - ``build/spice/CELL.spice``
   * - xschem symbol
     - ``build/xschem/CELL.sym``

Parameter sets are named dicts in ``cells/GENERATOR.tcl``, each defined with ``elaprim::define GENERATOR SET {dict}``, and the cell is called ``GENERATOR_SET``. ``make`` builds every set, and ``make build/stamp/GENERATOR`` builds the sets of one file. The library is loaded in Magic with ``lappend auto_path lib`` and ``package require elaprim``.

Dict checking
-------------

Missing keys take the defaults given in the tables below. A build stops, and writes no view, on an unknown key, a length off the 5 nm grid or outside its range, a whole number outside its range, a choice that is not offered, or a combination that the generator cannot draw. The error names the generator and the key, for example ``resarray: key 'unit_rppd w': 0.502 um is off the 5 nm grid``. The views are written into a scratch folder and moved into ``build/`` only when all four exist, so a failed build leaves none behind.

Views
-----

The subcircuit lists the ports in the order of the port labels of the layout. Kit devices carry the parameters that the kit's LVS needs: ``w``, ``l`` and ``ng`` for MOS devices, ``w``, ``l`` and ``b`` for resistors, ``w`` and ``l`` for ``cap_cmim``. Repeated devices are repeated instances, and no subcircuit of the project is instantiated with ``m=``.

The symbol is an xschem primitive whose pins carry ``sim_pinnumber`` in subcircuit order, so a block schematic netlists each instance with the same port order as the subcircuit, which the block's netlist includes from ``build/spice/``.

Resistors are drawn with ``bar 0``. Magic writes ``rppd`` without the EXTBlock layer (111/0) and stops EXTBlock short of the PolyRes marker on ``rsil``, so ``lib/elaprim/gdsfix.py`` covers every resistor's poly with EXTBlock and a margin of 0.18 um. It stops the build where nSD (7/0) covers an ``rppd`` body, since Magic and the kit's LVS deck would then read the resistor as ``rhigh``.

Cell properties
---------------

Every cell stores properties that the layout check reads.

.. list-table::
   :header-rows: 1

   * - Property
     - Contents
   * - ``elaprim_generator``
     - the generator's name
   * - ``elaprim_dict``
     - the dict with its defaults filled in
   * - ``elaprim_groups``
     - one entry ``{group {instance ...}}`` per matched group
   * - ``elaprim_array``
     - every device instance of the matched array, dummies included
   * - ``elaprim_rings``
     - one entry ``{kind label x0 y0 x1 y1 width}`` per guard ring, with the inner box in um

resarray
--------

``resarray`` draws strings of unit resistors in rows of vertical units. A string is a list of unit kinds and counts, so that a string may hold ``rppd`` units and an ``rsil`` section in series. The units of all strings are interleaved so that each string's centroid lies at the array centre.

.. list-table::
   :header-rows: 1

   * - Key
     - Default
     - Range
     - Meaning
   * - ``units``
     - ``{{rppd 8} {rppd 8}}``
     - 1 to 12 strings, 1 to 400 units of a kind
     - one list of kind and count pairs per string, kinds ``rppd`` and ``rsil``
   * - ``unit_rppd``
     - ``{0.5 1.5}``
     - w 0.5 to 10 um, l 0.5 to 50 um
     - width and length of an ``rppd`` unit
   * - ``unit_rsil``
     - ``{0.5 2.0}``
     - w 0.5 to 10 um, l 0.5 to 50 um
     - width and length of an ``rsil`` unit
   * - ``dummies``
     - 1
     - 0 to 4
     - dummy ``rppd`` units at each row end, shorted and tied to ``sub``
   * - ``rows``
     - 1
     - 1 to 8, dividing every count
     - rows of units
   * - ``order``
     - ``centroid``
     - ``centroid`` or a list of tokens
     - interleave order of one row; a token ``N`` is an ``rppd`` unit of string N and ``Ns`` an ``rsil`` unit
   * - ``ring``
     - ``none``
     - ``none``, ``ptap``
     - a substrate ring around the array

With one row, or an odd number of rows, the centroid order makes each row a palindrome of evenly spread pairs, which allows one kind of unit with an odd count per row. With an even number of rows, each kind is spread evenly along a row and every second row is the mirror image of the one below it, so the array is point symmetric. An explicit order is taken as given, and the layout check reports a string whose centroid is off.

The units of a row are joined in series by Metal1 stubs and Metal2 tracks in the channels above and below the row, assigned by the left-edge method. The strings continue from row to row on Metal3 risers at the left edge, where the port labels lie on Metal2. The dummies join a substrate track in each row's bottom channel, which a Metal3 riser ties to the ``ptap`` ring or to a small ``ptap`` below the array.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - ``p1``, ``n1``, ... ``pN``, ``nN``
     - the two ends of each string, in string order
   * - ``sub``
     - substrate, the resistors' bulk terminal and the dummies

An example set, the four arms of the oscillator and its degeneration resistor:

.. code-block:: tcl

   elaprim::define resarray osc {
       units {{rppd 42 rsil 2} {rppd 42 rsil 2} {rppd 42 rsil 2} {rppd 42 rsil 2} {rppd 8}}
       unit_rppd {0.5 1.5}
       unit_rsil {0.5 10.0}
       rows 2
       ring ptap
   }

Every ``resarray`` set is held by the kit's DRC and LVS with device sizes in ``signoff/prims.toml``, and by the layout check for string centroids and the ring. The ratio rows of ``bench/ratio_resarray.sp`` hold three sets to within 0.5% of the ratio their dicts ask for at every corner.
