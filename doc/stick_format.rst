Stick format
============

A stick file describes one cell for the layout generator ``rasinel``. It lists the cell's devices and the order of their columns from left to right, each column holding at most one PMOS above one NMOS. The generator places the columns on the contacted gate pitch, shares diffusion between neighbouring devices where their nets allow, routes the nets on Metal1 and Metal2 and writes GDS, LEF and a route report::

    rasinel layout cells/NAME/NAME.stick --gds build/gds/NAME.gds --lef build/lef/NAME.lef --report build/route/NAME.txt

Each output is written to a file beside its target and renamed into place only when every output is complete, so a failed run leaves none of them, not even an older one. An output path that names the stick, a folder or another output is refused before anything is written, and ``--ripups`` takes a whole number.

Device and net names are those of the hand-written schematic, so that LVS checks the stick against it.

Syntax
------

The file is read line by line. A ``#`` starts a comment, blank lines are ignored, and words are separated by white space. Names of the cell, its ports, nets and devices are ASCII letters, digits and underscores, and start with a letter, because they reach GDS, LEF and SPICE. Lengths are in micrometres and must lie on the kit's 5 nm manufacturing grid. A stick holds at most 200 columns. The last line is ``end``, so that a truncated file is recognised.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Keyword
     - Form
     - Meaning
   * - ``cell``
     - ``cell NAME``
     - The cell name, written to GDS and LEF.
   * - ``ports``
     - ``ports NAME ...``
     - The ports in schematic order, supplies included.
   * - ``supply``
     - ``supply POWER GROUND``
     - The supply nets on the top and bottom rails (default ``VDD VSS``).
   * - ``pin``
     - ``pin NAME SIDE DIRECTION``
     - A signal port. SIDE is ``left`` or ``right`` and places the label on a tie. DIRECTION is ``input`` or ``output``.
   * - ``net``
     - ``net NAME CLASS [PARTNER]``
     - An internal net with its symmetry class ``pair``, ``self`` or ``free``. A pair net names its partner.
   * - ``order``
     - ``order NAME ...``
     - The order in which the router takes nets. Nets not named follow in name order.
   * - ``axis``
     - ``axis COLUMN``
     - The mirror axis in column units, on a column (``3``) or half-way between two (``3.5``). Needed when a pair or self net is declared.
   * - ``device``
     - ``device NAME TYPE gate=NET source=NET drain=NET w=W l=L``
     - A transistor. TYPE is ``nmos`` (sg13_lv_nmos) or ``pmos`` (sg13_lv_pmos). All five fields are required.
   * - ``column``
     - ``column PMOS NMOS``
     - The next column to the right: a PMOS device name and an NMOS device name, ``-`` for none.
   * - ``end``
     - ``end``
     - The end of the file.

Symmetry classes
----------------

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Class
     - Meaning
   * - ``pair``
     - Two nets that are mirror images of each other about the axis, for example INP and INN.
   * - ``self``
     - One net that is its own mirror image, for example a tail node.
   * - ``free``
     - A net with no symmetry, for example a mirror-load diode node or a single-ended output.

The reader compares the pins of every pair and self net column by column. A pin is the column, the row (PMOS or NMOS) and the terminal kind (gate or diffusion). The pins of a pair net mirrored about the axis must be exactly its partner's pins, and those of a self net its own.

Placement rules
---------------

Every device has the minimum gate length, because the columns sit on the contacted gate pitch (Gat.a + Cnt.a + 2 x Cnt.f = 0.51 um). NMOS widths lie between 0.30 um and 0.77 um and PMOS widths between 0.30 um and 1.13 um in the row template. A wider device is written as parallel devices in separate columns. Each device is turned so that its left diffusion net equals the right diffusion net of its neighbour where possible. When two neighbouring devices of one row share no net, an empty column is inserted as a diffusion break, which costs one gate pitch.

Errors
------

The reader stops at the first error with the file and line, and no layout is written. It rejects an unknown keyword, an unknown net, device or partner, a name that is not letters, digits and underscores after a letter, a missing or repeated device field, a value that is not a finite number or lies off the manufacturing grid, a device in the wrong row or in two columns, a device in no column, a column past the 200th, a port without a pin line, a pin that no device uses, a pair or self net that is not a mirror image, and a file without ``end``. The placer rejects, at the device's line, a gate length other than the minimum and a width outside the row's limits. The router stops, naming the cell and the net, when one net has been ripped up more often than its limit (200 by default, ``--ripups N``), and when a signal pin has no room for its access region.
