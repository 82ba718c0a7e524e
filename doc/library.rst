Generator library
=================

Each generator of elaprim is a Tcl procedure ``elaprim::NAME`` that takes a cell name and one parameter dict. It checks the dict, draws the cell in Magic from the kit's device generators, wires and labels every port on metal in the top cell, and writes four views from the same dict into the build folder.

.. list-table::
   :header-rows: 1

   * - View
     - File in the build folder
   * - Magic layout
     - ``mag/CELL.mag``, with the kit device cells beside it
   * - GDS
     - ``gds/CELL.gds``
   * - SPICE subcircuit
     - ``spice/CELL.spice``
   * - xschem symbol
     - ``xschem/CELL.sym``

Parameter sets are named dicts in ``cells/GENERATOR.tcl``, each defined with ``elaprim::define GENERATOR SET {dict}``, and the cell is called ``GENERATOR_SET``. ``make`` builds every set into ``build/`` of the repository, and ``make build/stamp/GENERATOR`` builds the sets of one file. The library is loaded in Magic with ``lappend auto_path lib`` and ``package require elaprim``.

Settings
--------

``elaprim::configure`` names the build folder and the Python that the package uses. Called with options and values it sets them, with one option alone it returns that setting, and without arguments it returns both as a dict. Every value is checked before any is taken, so a refused call changes no setting.

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``-build``
     - ``build`` in Magic's working folder
     - the folder that receives the views, made when the first view is written
   * - ``-python``
     - ``$PYTHON_EXE``, or ``python3``
     - the Python with KLayout's module that runs ``gdsfix.py``

A relative build folder is taken from Magic's working folder at the call. Without a call, the default is fixed when the first view is written or when ``elaprim::configure`` returns it, so a later ``cd`` does not split the views between two folders. The build folder holds the sub-folders of the table of views and a scratch folder ``tmp``.

The Python is looked for when the first view is written and not when the package is loaded, since a start of Python with KLayout's module takes a fraction of a second. The package takes ``$PYTHON_EXE`` when it imports ``klayout.db``, and ``python3`` otherwise. A Python named with ``-python`` is tried at the call.

Each cell's views are written into ``tmp/CELL`` of the build folder first. Magic saves the cell, the kit device cells that ``magic::gencell`` drew for it and the GDS into its working folder, so the package changes into the scratch folder while Magic writes and back to the caller's folder afterwards. The scratch folder is removed after each cell, whether the build succeeded or failed, and ``tmp`` is left empty. Apart from the build folder, nothing is written into Magic's working folder or into the library's folder, which may be read-only. Magic's ``load`` also reads a layout of the cell's name from its working folder, so each cell is made in memory before it is loaded, and such a layout in the caller's folder is neither read nor changed.

The repository's scripts name their build folder themselves. ``lib/elaprim/build.tcl`` writes into ``build/`` of the repository, ``tests/run.tcl`` into ``build/test/``, and ``blocks/bias/layout.tcl`` into ``build/`` or the folder that ``ELAPRIM_BUILD`` names.

A bad setting stops the call, or the build of the first view, with one of these errors.

.. list-table::
   :header-rows: 1

   * - Error
     - Cause
   * - ``elaprim: configure: unknown option 'OPTION' (known: -build, -python)``
     - an option other than ``-build`` and ``-python``
   * - ``elaprim: configure: option 'OPTION' has no value``
     - an option at the end of the call without its value
   * - ``elaprim: the build folder is named by an empty string``
     - ``-build ""``
   * - ``elaprim: build folder 'NAME' is a file, not a folder``
     - a build folder name that belongs to a file
   * - ``elaprim: configure: python 'EXE' cannot import klayout.db: REASON``
     - a ``-python`` that is missing or lacks KLayout's module
   * - ``elaprim: neither PYTHON_EXE 'EXE' (REASON) nor python3 (REASON) can import klayout.db``
     - no ``-python`` given, and neither default has KLayout's module
   * - ``elaprim: PYTHON_EXE is not set, and python3 cannot import klayout.db (REASON)``
     - no ``-python`` given, no ``PYTHON_EXE``, and ``python3`` without KLayout's module

Dict checking
-------------

Missing keys take the defaults given in the tables below. A build stops, and writes no view, on an unknown key, a length off the 5 nm grid or outside its range, a whole number outside its range, a choice that is not offered, or a combination that the generator cannot draw. MOS widths and lengths and the sides of ``cap_cmim`` units and trim units must also lie on a 10 nm grid, since Magic's MOS generator draws in 10 nm steps and its ``cap_cmim`` generator centres the MIM on the cell origin. The error names the generator and the key, for example ``resarray: key 'unit_rppd w': 0.502 um is off the 5 nm grid``. The views are written into a scratch folder and moved into the build folder only when all four exist, so a failed build leaves none behind.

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

``resarray`` and ``caparray`` also store ``elaprim_nominal``, the nominal value of each string in ohms or of each group in fF from the kit's typical model values. The layout check does not read it.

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

Every ``resarray`` set is held by the kit's DRC and LVS with device sizes in ``signoff/prims.toml``, and by the layout check for string centroids and the ring. The ratio rows of ``bench/ratio_resarray.sp`` hold four sets to within 0.5% of the ratio their dicts ask for at every corner. The arm ratios of ``resarray_osc`` also have sigma rows over 20 mismatch samples, described in ``doc/mismatch.rst``.

caparray
--------

``caparray`` draws groups of unit ``cap_cmim`` capacitors in a common-centroid array. The core is made of columns, each holding the units of one group. Column i from the left and column i from the right belong to the same group and hold their units in reverse order, and the one group that fills an odd number of columns holds the centre column, which is its own mirror image. The array is therefore point symmetric, and the centroid of every group lies at the array centre. The columns of each group are spread evenly over the width of the core.

A group may also hold trim units, which are smaller ``cap_cmim`` devices that set its value more finely than a whole unit. Trim units are placed in point-symmetric pairs in the middle rows of their group's columns, each centred in the slot of a unit, so they keep the group's centroid at the centre.

.. list-table::
   :header-rows: 1

   * - Key
     - Default
     - Range
     - Meaning
   * - ``unit``
     - ``{6.6 6.6}``
     - w 2 to 30 um, l 2 to 30 um
     - width and length of a unit's MIM
   * - ``groups``
     - ``{4 4}``
     - 1 to 8 groups of 1 to 200 units, at most one group with an odd count
     - the number of units of each group
   * - ``dummies``
     - 1
     - 0 or 1
     - a ring of dummy units around the core, both plates on ``sub``
   * - ``trim``
     - ``{}``
     - empty, or one list per group of ``{w l count}`` entries, w and l from 2 um up to the unit's, count 2 to 40 and even
     - trim units added to each group
   * - ``bottom``
     - ``{}``
     - empty, or one of ``p`` and ``n`` per group
     - the port of each group that its bottom plates join, ``n`` for every group when empty
   * - ``rows``
     - 0
     - 0 to 40
     - rows of the core, chosen by the generator when 0
   * - ``ring``
     - ``none``
     - ``none``, ``ptap``
     - a substrate ring around the array

Units and trim units together may number at most 400. A given row count must divide the slots of every group, which are its units and trim units, and may leave only one group with an odd number of columns. With ``rows 0`` the generator takes, among the row counts that meet both conditions, the one that makes the core nearest to square. One row always meets them, since only one group can have an odd count. The ``elaprim_dict`` property holds the row count, the bottom sides and the trim entries as drawn.

The top plates of each core column are joined by a TopMetal1 strap, which runs up into the channel above the core to a TopVia1 pad. A Metal5 stub runs from the pad to the group's top bus in that channel. The bottom plates of a column are joined by a Metal5 bar, and a Metal5 stub runs down to the group's bottom bus in the channel below the core. The buses are Metal4 tracks, one per port, which run out to the port labels on Metal4 at the left edge. Both channels have the same height, so that the dummy rows beyond them keep the array centre.

With ``dummies 1``, a dummy column stands at each end of the core and a dummy row lies beyond each channel. The dummies are joined on Metal5 and on TopMetal1, their two plates are tied by one TopVia1, and a Metal5 riser from the lower-left dummy takes them to the substrate tie.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - ``p1``, ``n1``, ... ``pN``, ``nN``
     - the two plates of each group, in group order, with the top plates on ``pN`` unless ``bottom`` puts the bottom plates there
   * - ``sub``
     - substrate, the ring or tie and the dummies

An example set, the four arms of the oscillator, where each parallel arm carries two trim units:

.. code-block:: tcl

   elaprim::define caparray osc {
       unit {6.6 6.6}
       groups {10 8 10 8}
       trim {{} {{4.68 4.68 2}} {} {{4.68 4.68 2}}}
       bottom {n n n n}
       rows 5
       dummies 1
       ring ptap
   }

Every ``caparray`` set is held by the kit's DRC and LVS with device sizes in ``signoff/prims.toml``, and by the layout check for group centroids and the ring. The row ``caparray_ratio_ratio`` of ``bench/ratio_cap_ratio.sp`` holds group 1 of ``caparray_ratio`` against group 2, and the rows ``caparray_osc_ratio`` and ``caparray_osc_arms`` of ``bench/ratio_cap_osc.sp`` hold each series arm of ``caparray_osc`` against a parallel arm. Each row holds the measured ratio within 0.5% of the ratio that the dict asks for, which the bench computes from the kit's area and perimeter terms. The two ratios of ``caparray_osc`` also have sigma rows over 20 mismatch samples, described in ``doc/mismatch.rst``.

mirror
------

``mirror`` draws a current mirror of ``sg13_hv_nmos`` or ``sg13_hv_pmos`` fingers, each finger one kit device with one gate. The reference branch ``in`` has ``fingers`` fingers and is diode connected. Each entry of ``ratio`` adds an output branch with that many times as many fingers. All gates are on ``in``, all sources on ``s`` and every bulk on ``b``. The fingers of each branch are spread evenly along a row, each finger placed by its fractional position within its own branch.

The ``centroid`` style draws two rows and puts half of each branch's fingers in each, so it needs an even ``fingers``. The second row is the first reversed, so the fingers at a row and column and at the opposite row and column belong to the same branch, and every branch has its centroid at the array centre.

The ``interdigitated`` style draws one row, a palindrome of evenly spread pairs with the unpaired fingers in the middle. Every branch has its centroid at the centre when at most one branch has an odd count. An odd ``fingers`` with an odd ratio entry gives two or more odd branches. The generator builds such a dict, with the odd branches sharing the middle, but their centroids lie off the centre and the layout check fails the cell.

.. list-table::
   :header-rows: 1

   * - Key
     - Default
     - Range
     - Meaning
   * - ``type``
     - ``nmos``
     - ``nmos``, ``pmos``
     - ``sg13_hv_nmos`` or ``sg13_hv_pmos`` fingers
   * - ``w``
     - 1.0
     - 0.3 to 10 um
     - width of a finger
   * - ``l``
     - 2.0
     - 0.4 to 10 um, and 0.45 um at least for ``nmos``
     - length of a finger
   * - ``fingers``
     - 2
     - 1 to 32, even in the ``centroid`` style
     - fingers of the reference branch
   * - ``ratio``
     - ``{1}``
     - 1 to 8 entries of 1 to 32, and at most 256 fingers in all branches together
     - one entry per output, its fingers as a multiple of ``fingers``
   * - ``dummies``
     - 1
     - 0 to 2
     - dummy fingers at each row end, with gate, drain and source on ``s``
   * - ``style``
     - ``centroid``
     - ``centroid``, ``interdigitated``
     - two point-symmetric rows, or one interdigitated row
   * - ``ring``
     - ``none``
     - ``none``, or ``ptap`` for ``nmos`` and ``ntap`` for ``pmos``
     - a ring around the mirror on ``b``

Below each row lies a Metal2 track for every net, in the order ``in``, ``out1`` and so on, then ``s``, and above the row lies a gate track. The kit devices are drawn without vias on source and drain. Metal1 stubs take each drain and source strip down to its track through Via1, and each gate reaches the gate track on its own Metal2 pad. A dummy's gate is tied to its source strip on Metal1. In the ``centroid`` style a Metal3 riser left of the rows joins the two tracks of each net, and the riser of ``in`` also joins both gate tracks. In the ``interdigitated`` style one riser joins the gate track to the ``in`` track. The port labels lie on Metal2 at the left ends of the first row's tracks.

With a ring, the bulk is tied by the ring, and a ``pmos`` mirror's n-well covers the ring's inner box. Without a ring, a tap strip of the bulk's kind runs 1 um below the bottom track and carries the label ``b`` on Metal1, and a ``pmos`` mirror's n-well covers the array and its strips. The kit's latch-up rules allow at most 20 um from any part of a device's diffusion to a tie of its bulk, LU.b for ``nmos`` and LU.a for ``pmos``. Where the lower strip alone leaves a diffusion farther than that, a second strip runs 1 um above the top gate track and a Metal1 strap right of the array joins the two. A dict for which two strips would still not reach stops the build with an error that names the rule and the distance and asks for a ring, but no dict inside the documented range does so.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``in``
     - input
     - reference branch, its drains and every gate
   * - ``out1``, ... ``outN``
     - output
     - drains of the output branches, in the order of ``ratio``
   * - ``s``
     - inout
     - sources of every finger, and the dummies
   * - ``b``
     - inout
     - bulk, the ring or the tap strip

An example set, an ``nmos`` mirror in the centroid style with outputs at ratios 1 and 2:

.. code-block:: tcl

   elaprim::define mirror cc_n4 {
       type nmos
       w 2.0
       l 2.0
       fingers 4
       ratio {1 2}
       dummies 1
       ring ptap
   }

Every ``mirror`` set is held by the kit's DRC and LVS with device sizes in ``signoff/prims.toml``, and by the layout check for branch centroids, in both styles, and the ring. ``signoff/prims.toml`` extracts every mirror set with wiring resistance and capacitance (``parasitics = "rc"``). Each set has a ratio row that holds every output current within 1% of its ratio times the reference current, with the output drains held at the voltage of ``in``. The rows of the ``centroid`` sets are in ``bench/mirror_centroid.sp``, those of the ``interdigitated`` sets in ``bench/mirror_interdigitated.sp``, and those of the bias block's sets in ``bench/mirror_bias.sp``, which ``bench/mirror_bias.py`` writes. The outputs of ``mirror_cc_tail``, ``mirror_id_tail`` and the bias block's sink, core and source sets also have sigma rows over 20 mismatch samples, described in ``doc/mismatch.rst``.

diffpair
--------

``diffpair`` draws a differential pair of two ``sg13_hv_nmos`` or ``sg13_hv_pmos`` devices, A and B, each made of ``fingers`` fingers with one kit device per finger. The fingers lie in two rows. Each row holds half of each device's fingers, A and B alternating, and the upper row is the complement of the lower. Since the count per device is even, the lower row read backwards equals the upper row, so the array is point symmetric for each device and both centroids lie at the array centre. In the lower row A has its drain on the left strip of each finger and B on the right strip, and the upper row has them the other way round. Dummy fingers stand at each end of both rows.

With ``tail shared`` both devices have their sources on ``s``, and the dummies are tied to ``s``. With ``tail none`` the sources are separate ports ``sa`` and ``sb``, for example for a degeneration resistor between them, and the dummies are tied to ``b``.

.. list-table::
   :header-rows: 1

   * - Key
     - Default
     - Range
     - Meaning
   * - ``type``
     - ``nmos``
     - ``nmos``, ``pmos``
     - ``sg13_hv_nmos`` or ``sg13_hv_pmos`` devices
   * - ``w``
     - 1.0
     - 0.35 to 10 um
     - width of a finger
   * - ``l``
     - 0.5
     - 0.4 to 10 um, and 0.45 um at least for ``nmos``
     - length of a finger
   * - ``fingers``
     - 2
     - 2 to 16, even
     - fingers of each device
   * - ``dummies``
     - 1
     - 0 to 2
     - dummy fingers at each row end
   * - ``tail``
     - ``shared``
     - ``shared``, ``none``
     - one source port ``s`` for both devices, or ``sa`` and ``sb``
   * - ``ring``
     - ``none``
     - ``none``, or ``ptap`` for ``nmos`` and ``ntap`` for ``pmos``
     - a ring around the pair on ``b``

Widths start at 0.35 um, since below that Magic's device puts the gate pad too near the contact strip (M1.b).

A routing channel lies below the lower row and another above the upper row. Each holds a Metal2 track per net, nearest the row first ``ga``, ``gb``, ``da``, ``db``, then ``s`` or ``sa`` and ``sb``, then ``b`` when the dummies are tied to the bulk. The upper channel swaps the nets of each A and B pair, so that a net of A and its twin of B lie at the same summed distance from their fingers. Each finger's gate pad faces its channel and reaches its track on a Metal1 stub through Via1. Source and drain strips reach their tracks on Metal3 through Via2. Metal3 risers join the tracks of a net in the two channels, those of ``ga``, ``da`` and A's source left of the array and those of ``gb``, ``db`` and B's source right of it, so that with a shared tail ``s`` has a riser on each side. The port labels lie on Metal3 on the risers at mid height of the array, and the label of ``s`` on its left riser.

With a ring, the bulk is tied by the ring, a ``pmos`` pair's n-well covers the ring's inner box, and the ``b`` tracks of dummies tied to the bulk run out to the ring's sides. Without a ring, a tap bar of the bulk's kind lies 0.6 um below the array and carries the label ``b`` on Metal1. Dummies tied to the bulk then reach the bar on a Metal3 riser at each side, and a ``pmos`` pair's n-well covers the array and its bars. Where the lower bar alone leaves a part of a finger's diffusion more than the 20 um of LU.b (``nmos``) or LU.a (``pmos``) from it, a second bar lies 0.6 um above the array, joined to the first by a Metal1 strap right of the array, as in ``mirror``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``da``
     - output
     - drain of A
   * - ``ga``
     - input
     - gate of A
   * - ``sa``
     - inout
     - source of A, with ``tail none`` only
   * - ``db``
     - output
     - drain of B
   * - ``gb``
     - input
     - gate of B
   * - ``s`` or ``sb``
     - inout
     - the shared source and the dummies with ``tail shared``, or the source of B with ``tail none``
   * - ``b``
     - inout
     - bulk, the ring or the tap bar, and the dummies with ``tail none``

An example set, the input pair of the oscillator with separate sources:

.. code-block:: tcl

   elaprim::define diffpair osc {
       type nmos
       w 5.0
       l 0.5
       fingers 4
       dummies 1
       tail none
       ring ptap
   }

Every ``diffpair`` set is held by the kit's DRC and LVS with device sizes in ``signoff/prims.toml``, and by the layout check for the centroids of A and B and the ring. ``signoff/prims.toml`` extracts every diffpair set with wiring resistance and capacitance (``parasitics = "rc"``). Each set has an offset row that holds its systematic input offset within 0.5 mV. The row of set ``SET`` is taken by ``bench/diffpair_offset_SET.sp``, which feeds the pair from a tail current into resistor loads and closes a loop that settles the differential input at the offset. ``diffpair_osc`` and ``diffpair_large_p`` also have sigma rows of their offset over 20 mismatch samples, described in ``doc/mismatch.rst``.

guardring
---------

``guardring`` draws a closed ring of tap diffusion, contact and Metal1 around an inner box. A ``ptap`` ring ties the substrate and forms the port ``sub``. An ``ntap`` ring sits in a closed n-well loop, which encloses its diffusion by 0.24 um, and forms the port ``well``. Each layer is drawn as four overlapping bars, with the side bars running over the corners, so the ring is one closed path that the layout check can trace. ``width`` is the width of the contact band outside the inner box. The tap diffusion extends 0.1 um beyond the band and the Metal1 0.05 um, so that a contact cut at a corner of the ring keeps its Metal1 enclosure (M1.c1). The port label lies on the Metal1 of the bottom bar. The cell holds no device, and its subcircuit has one port and no instance.

The other generators draw their rings with the same procedure, with a band 0.6 um wide whose inner box lies 1 um outside the cell's drawn content. Their ring carries the label ``sub`` in ``resarray`` and ``caparray`` and ``b`` in ``mirror`` and ``diffpair``. Without a ring, ``resarray`` and ``caparray`` tie ``sub`` with a small ``ptap`` below the lower-left corner of the array.

.. list-table::
   :header-rows: 1

   * - Key
     - Default
     - Range
     - Meaning
   * - ``kind``
     - ``ptap``
     - ``ptap``, ``ntap``
     - substrate ring or n-well ring
   * - ``inner``
     - ``{0 0 10 10}``
     - x0, y0, x1 and y1 from -10000 to 10000 um, width and height 2.5 to 1000 um
     - the inner box ``{x0 y0 x1 y1}`` of the contact band
   * - ``width``
     - 0.8
     - 0.16 to 5.0 um, and 0.32 um at least for ``ntap``
     - width of the contact band
   * - ``gap``
     - ``none``
     - ``none``, or 0.005 um up to the height of the inner box
     - a cut across the right side, for fault patches only

An ``ntap`` ring needs the larger least width because Magic writes nBuLay over any n-well that holds an ``ntap``, and the well loop must then meet the nBuLay width (NBL.a).

``gap`` cuts a gap of the given height through the diffusion, contact and Metal1 of the ring's right side, at its mid height. The n-well loop of an ``ntap`` ring stays whole. A ring cut once is still one net, so extraction and LVS do not see the cut, and only the layout check reports it. The fault ``ring_gap`` of ``signoff/prims.toml`` uses this key.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - ``sub``
     - the ring of a ``ptap`` set
   * - ``well``
     - the ring of an ``ntap`` set

An example set, a long ring that lies on its side:

.. code-block:: tcl

   elaprim::define guardring ptap_long {
       kind ptap
       inner {0 0 80 4}
       width 0.6
   }

Every ``guardring`` set is held by the kit's DRC in ``signoff/prims.toml`` and by the layout check for ring closure. Its LVS is pending as a tool limitation (entry ``prims:lvs:guardring_*`` of ``signoff/pending``). Sign-off stops with "the schematic holds no device" on a ring cell, which by design has one port and no device, and ``tests/guardring.test`` and ``make check-layout`` stand in for it.

Layout check
------------

The layout check, ``lib/elaprim/check.tcl``, reads the generated layouts in Magic and finds what extraction cannot. A break in a guard ring leaves the ring one net, and a misplaced finger or unit leaves the netlist unchanged, so LVS passes both. ``make check-layout`` builds every parameter set, runs the check in Magic with the kit's start-up file, writes its log to ``build/log/check-layout.log`` and prints the log's lines that begin with ``check-layout``. ``make check`` runs it after the unit tests and before sign-off.

The check sources ``cells/*.tcl`` and reads ``build/mag/CELL.mag`` for every parameter set. It also reads every other layout in ``build/mag/`` and skips those without the property ``elaprim_generator``, such as the kit's device cells. The environment variable ``ELAPRIM_LAYOUTS`` names a list of layouts to check in place of these, and ``ELAPRIM_BUILD`` names another build folder. From each cell it reads the properties ``elaprim_generator``, ``elaprim_dict``, ``elaprim_rings``, ``elaprim_groups`` and ``elaprim_array``.

.. list-table::
   :header-rows: 1

   * - Finding
     - Rule
   * - ``ring open``
     - Each ring of ``elaprim_rings`` must be closed in its tap diffusion, in its contact and in its Metal1. Each layer is traced on its own within the band between the inner box and the inner box grown by the ring's width, and paint outside the band does not count. A break is a path of unpainted area across the band from the inner box to the outside. Areas that touch only at a corner count as joined, so paint that meets only at a point leaves the ring open.
   * - ``centroid off``
     - Each group of ``elaprim_groups`` must have its centroid within 5 nm of the array centre in x and in y. The centroid is the mean of the centres of the group's instance bounding boxes, and the array centre is the centre of the joint bounding box of every instance in ``elaprim_array``, dummies included.

A cell also fails when it cannot be judged. The findings ``missing`` and ``unreadable`` mark a layout file that is absent, cut short or not a Magic layout, and ``not generated`` marks a named layout without ``elaprim_generator``. ``unknown generator`` marks a generator that the check has no rule for. ``no ring`` marks a cell whose dict asks for a ring that ``elaprim_rings`` does not hold. A ``guardring`` cell always asks for a ring of its ``kind``. ``no groups`` marks a ``resarray``, ``caparray``, ``mirror`` or ``diffpair`` cell without ``elaprim_groups``, and ``no array`` a cell with groups but without ``elaprim_array``. ``bad property`` marks a property that does not parse or names an instance that is not in the cell, and ``check error`` marks an error while checking one layout. A run that finds no generated layout at all reports the finding ``none``.

The check exits with status 1 on any finding, and also when it cannot run, for example in a Magic started without the kit's technology. Its output lines are these.

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - ``check-layout: CELL: RULE: TEXT``
     - one finding, with the place of a ring break or the centroid, the array centre and the offset of a group
   * - ``check-layout: CELL: pass, N rings closed, M groups aligned``
     - a cell without findings
   * - ``check-layout: CELL: FAIL, K findings``
     - a cell with findings
   * - ``check-layout: pass, N cells checked, K findings``
     - the verdict of the run, ``FAIL`` in place of ``pass`` on any finding
   * - ``check-layout: error: MESSAGE``
     - the check could not run

The faults ``ring_gap`` and ``centroid_swap`` of ``signoff/prims.toml`` show that each rule catches its fault. ``tests/faults/ring_gap.patch`` sets a ``gap`` in ``guardring_ptap_long``, and ``tests/faults/centroid_swap.patch`` swaps two units of different strings in ``resarray_ordered``. The check must then report ``ring open`` and ``centroid off`` respectively.
