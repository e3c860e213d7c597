Stick format
============

A stick file describes one cell for the layout generator ``rasinel``. It lists the cell's devices and the order of their columns from left to right, each column holding at most one PMOS above one NMOS, and the cell's resistors, which are drawn in a band right of the columns. The generator places the columns on the contacted gate pitch, shares diffusion between neighbouring devices where their nets allow, routes the nets on Metal1 and Metal2 and writes GDS, LEF and a route report::

    rasinel layout cells/NAME/NAME.stick --gds build/gds/NAME.gds --lef build/lef/NAME.lef --report build/route/NAME.txt

Each output is written to a new file of a unique name beside its target and renamed into place only when every output is complete. A failed run writes nothing and removes nothing, so an older output stays as it was, and the temporary files are removed on an error and on SIGINT, SIGTERM, SIGHUP and SIGXFSZ. An output path that names the stick, another output, a folder, a symlink, a device, a FIFO or a socket is refused before the stick is read. ``--ripups`` takes a whole number.

Device and net names are those of the hand-written schematic, so that LVS checks the stick against it.

Syntax
------

The file is read line by line. A ``#`` starts a comment, blank lines are ignored, and words are separated by white space. Names of the cell, its ports, nets and devices are ASCII letters, digits and underscores, start with a letter and are at most 255 characters long, because they reach GDS, LEF and SPICE. A file that starts with a UTF-8 byte order mark is refused. The ``cell``, ``ports``, ``supply``, ``template``, ``bias`` and ``axis`` lines are given at most once, and a port has at most one ``pin`` line. Lengths are in micrometres and must lie on the kit's 5 nm manufacturing grid. A stick holds at most 200 columns and 200 resistor bars. The last line is ``end``, so that a truncated file is recognised.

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
     - The ports in schematic order, each once, both supplies included.
   * - ``template``
     - ``template NAME``
     - The cell's template, ``row`` (the default) or ``differential`` (doc/differential_template.rst).
   * - ``bias``
     - ``bias NAME [DIRECTION]``
     - The bias port of a differential cell, drawn on its Metal3 track. DIRECTION is ``input`` (the default) or ``output``. The bias port has no pin line.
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
   * - ``resistor``
     - ``resistor NAME rppd plus=NET minus=NET w=W l=L series=S parallel=P``
     - A resistor of rppd unit bars, each W wide and L long. S units in series form a string and P strings lie in parallel, so the resistor is S / P units. All six fields are required, and the counts are whole numbers from 1.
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

The placer repeats the comparison on the placed geometry, where a diffusion break or the turn of a device can move a strap that the columns do not show. The Metal1 of every strap and gate contact of a pair net, mirrored about the axis, must equal its partner's, and every device on the net must have a mirrored device of the same width. A self net must mirror onto itself in the same way.

A pair net must also lie on one side of the axis. Its mirror image lies on the other side, so a route of one net across the axis would meet its partner's on the axis itself. Nets that join both sides, such as the tail and the diode node of a mirror-load stage or the outputs of cross-coupled devices, are declared self where their terminals mirror onto themselves and free otherwise.

The router takes the pair nets first, then the self nets, then the free nets, each class in the order of the ``order`` line. A pair is routed as one search, in which every step claims a grid node for the first net of the pair and the mirrored node for its partner, and is taken only where both are legal. The two nets therefore stay whole mirror images through rip-up, minimum-area growth and slot fill, and the partner's shapes are drawn as the mirror image of the first net's. A self net claims every node together with its mirror image, and its first path joins a terminal to the terminal's mirror image. A free net is routed on its own and may cross the axis. A free net keeps one free routing track from the routes of pair nets, so that it does not load one net of a pair alone. Nodes on a net's own straps and gate contacts are exempt, because the devices place them, and so is a node of a free net whose mirror image a free or self net holds, because the partner then meets the same load.

The routed shapes of pair nets are checked against the axis by ``rasinel symmetry --geometry``, described in doc/symmetry_check.rst.

Placement rules
---------------

Every device has the minimum gate length, because the columns sit on the contacted gate pitch (Gat.a + Cnt.a + 2 x Cnt.f = 0.51 um). NMOS widths lie between 0.30 um and 0.77 um and PMOS widths between 0.30 um and 1.13 um in the row template. A wider device is written as parallel devices in separate columns. Each device is turned so that its left diffusion net equals the right diffusion net of its neighbour where possible. When two neighbouring devices of one row share no net, an empty column is inserted as a diffusion break, which costs one gate pitch.

In a stick with an axis, a device whose mirror column lies left of it is turned as the mirror image of the device there, so that the strap that faces the axis on one side faces it on the other. A diffusion break on either side of the axis is matched by a break at the mirrored place on the other side, where the columns keep their shared diffusion across the break. Every two mirrored columns therefore lie at the same distance from the axis, which the placer puts half-way between their gates.

Resistor band
-------------

Resistors are drawn as upright rppd bars in a band right of the last column, in the order of their lines. Resistors whose values must keep a ratio are written with one unit bar and differ only in their counts, so that the ratio holds whatever the sheet and head resistance do. For example, a divider to a third of VDD::

    resistor RTOP rppd plus=VDD minus=MID w=0.5 l=1.5 series=2 parallel=1
    resistor RBOTTOM rppd plus=MID minus=VSS w=0.5 l=1.5 series=1 parallel=1

Each bar is one GatPoly stripe with a contacted head at each end. The body between the heads lies under SalBlock and the kit's resistor marker PolyRes, and its length is the L of the entry. Every dimension follows from the rule values of the kit's rule deck:

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Shape
     - Extent
     - Rule
   * - GatPoly
     - W wide, from head to head
     - Rppd.a for W
   * - SalBlock
     - the body, 0.20 um past both sides
     - Rppd.e for L, Sal.c
   * - PolyRes
     - the body, W by L
     - the kit's rppd recognition
   * - Head contacts
     - 0.16 um squares on a 0.34 um pitch across the bar, 0.07 um inside the stripe, their inner edge 0.20 um from the SalBlock
     - Cnt.a, Cnt.b, Cnt.d, Rppd.c
   * - pSD and EXTBlock
     - 0.18 um past the stripe's ends and 0.20 um past its sides
     - Rppd.b, Rppd.d, Sal.c
   * - Head Metal1
     - 0.05 um past the contacts and at least 0.29 um wide, stretched to the nearest routing track and to M1.d
     - M1.c1, M1.d
   * - Band implants
     - from y = 0.49 um up to at most 3.39 um
     - pSD.b and EXTB.c from the substrate tie's pSD, NW.e below the well tie
   * - Band sides
     - implants 0.385 um from the last column and from the cell side
     - pSD.b and EXTB.c from a PMOS pSD that overhangs a side by 0.075 um

The bottom head's contacts therefore start at y = 0.74 um and the body at y = 1.10 um, and the longest unit is 1.68 um. Over the band the NWell keeps only its strip around the well tie, so that the bodies lie on the substrate, which the substrate tie holds at the ground net. The unit's resistance at each corner is given in the differential template's page, under Resistors. In the hand-written schematic each unit bar is one ``rppd`` instance with the ground net as its third terminal, for example ``XRTOP_1 VDD RTOP_1 VSS rppd w=0.5u l=1.5u b=0 m=1``.

Bars of one unit whose lines follow each other share one SalBlock, pSD and EXTBlock, and stand on a pitch of Gat.b past the bar or M1.b past its head Metal1, rounded up to the routing columns (0.765 um for a 0.5 um bar). A bar of another unit starts Sal.b plus twice Sal.c (0.82 um) past the last one. The bar centres lie on routing columns, so that each head reaches the router's nodes.

A string starts at the plus end of its first unit, and the units run up and down in turn, their neighbouring heads joined by Metal1 on alternate ends. An odd count therefore ends at the other end of the band from its start, and an even one at the same end. A supply end lies at its own rail and its head Metal1 runs into the rail, so a string from VDD to VSS needs an odd count. The remaining ends are terminals of their nets, which the router joins like straps and gate contacts, on Metal1 across the bodies where it needs to.

Errors
------

The reader stops at the first error with the file and the line of the entry at fault, and no layout is written. It rejects a folder or another file that is not a regular file, a byte order mark, an unknown keyword, an unknown net, device or partner, a name that is not letters, digits and underscores after a letter or is longer than 255 characters, a missing or repeated device field, a value that is not a finite number or lies off the manufacturing grid, an axis outside the column limit, a device in the wrong row or in two columns, a device in no column, a column past the 200th, a line given twice that is taken once, a port listed twice, ports without both supplies, one net as both supplies, a port without a pin line, a pin that is not a port, a pin that no device or resistor uses, an unknown template, a bias line in a row cell, a bias net that is not a port or is a supply, a pin line for the bias net, a bias net on a PMOS gate, a PMOS in the column of a bias gate, a pair or self net that is not a mirror image, and a file without ``end``. In a resistor entry it also rejects a type other than ``rppd``, a width below Rppd.a or a length below Rppd.e (both 0.50 um), a count that is not a whole number of at least 1, more than 200 bars in the cell, both ends on one net, and a name that a device already has. The placer rejects, at the device's line, a gate length other than the minimum and a width outside the row's limits, and at the resistor's line a unit longer than the band and a string between the supplies with an even count. It rejects at the net's line a pair or self net that is not a mirror image in the placed columns and a pair net with terminals on both sides of the axis, and at the axis line an axis outside the columns.

The router refuses two kinds of cell before it routes, naming the cell, its pin count, its columns and its width. In the first, the tracks that can hold access regions hold fewer bars side by side at the Metal1 spacing than the cell has signal pins. In the second, on every track that a pin's bar can take, the bar leaves no node on either layer for another net that must cross the track. The message then gives the routing columns and the cell width that a bar and one crossing need at least. Both are necessary conditions only. The router also stops, naming the cell and the net, when one net has been ripped up more often than its limit (200 by default, ``--ripups N``), and when a signal pin has no room for its access region. The GDS writer refuses a record over 65,530 bytes.
