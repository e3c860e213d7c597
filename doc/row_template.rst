Row template
============

Row cells are drawn on one template so that they abut each other and the kit's sg13g2_stdcell cells on both sides, in both orientations, and in flipped rows that share rails. The height and site follow the kit's technology LEF. Every other position is derived by ``rasinel`` at run time from the rule values of the kit's KLayout rule deck, so the figures below are the ones that the current rule deck gives.

Frame
-----

.. list-table::
   :header-rows: 1
   :widths: 35 25 40

   * - Property
     - Value
     - Derivation
   * - Height
     - 3.78 um
     - 9 horizontal tracks of 0.42 um
   * - Site
     - CoreSite, 0.48 um
     - The width is rounded up to whole sites.
   * - Rails
     - Metal1, 0.44 um wide
     - VSS centred on y = 0, VDD centred on y = 3.78, across the full width
   * - Substrate tie
     - Activ y -0.15 to 0.15, pSD y -0.18 to 0.18
     - Cnt.a with Cnt.c, and Cnt.g2 for the pSD
   * - Well tie
     - Activ y 3.63 to 3.93 in NWell
     - as the substrate tie, without pSD
   * - Tie contacts
     - one in the middle of every site
     - under both rails
   * - NWell
     - y 1.86 to 4.17, 0.24 um past both sides
     - NW.e around the well tie; the bottom edge lies NW.c below the widest PMOS, above the kit cells' 1.75 um, so that the overhang keeps NW.d from a neighbour's NMOS
   * - PMOS pSD
     - y 1.86 to 3.60, 0.075 um past both sides
     - pSD.d1 below the well tie; pSD.c around the first diffusion
   * - Boundary
     - prBoundary from (0, 0) to (width, 3.78)
     -

Devices
-------

Gates stand on x = 0.51 (k + 1) um and source and drain straps on x = 0.51 k + 0.255 um, so that the first diffusion lies half the Activ spacing (0.105 um) inside the cell side.

.. list-table::
   :header-rows: 1
   :widths: 35 25 40

   * - Property
     - Value
     - Derivation
   * - NMOS diffusion
     - from y = 0.48 um, width 0.30 to 0.77 um
     - pSD.j above the substrate tie's pSD
   * - PMOS diffusion
     - up to y = 3.30 um, width 0.30 to 1.13 um
     - pSD.i below the PMOS pSD edge
   * - NMOS gate contacts
     - y = 1.47 um
     - the fourth template track; Cnt.e above the widest NMOS
   * - PMOS gate contacts
     - y = 1.95 um
     - a poly pad (Cnt.a + 2 x Cnt.d) and Gat.b above the NMOS contacts
   * - Gate contact
     - poly 0.30 x 0.30 um, Metal1 0.29 x 0.21 um
     - the Metal1 pad of Via1_XX
   * - Strap Metal1
     - 0.16 um wide over two or more contacts, 0.33 x 0.275 um over one
     - M1.c1 at the contact ends; M1.d for a single contact

A column whose PMOS and NMOS share a gate net has one poly stripe and one contact at the NMOS contact height. Straps of internal nets take one contact at the rail side, which leaves the Metal1 track above the NMOS and the track below the PMOS free for routing. Straps of ports take as many contacts as fit, and supply straps run into their rail.

Routing grid
------------

The router works on the cell's own vertical tracks, one on every strap and every gate (0.255 um apart), because the kit's 0.48 um Metal2 pitch does not meet the 0.51 um columns. Horizontal tracks lie at y = 0.63, 1.05, 1.47, 1.95, 2.37, 2.79 and 3.21 um. Via1 pads are those of the kit's Via1_XX (Metal1 0.29 x 0.21 um, Metal2 0.29 x 0.20 um). Two nets never take neighbouring vertical tracks on one layer, and two vias never stand on neighbouring tracks, because their pads would be closer than M1.b, M2.b or V1.b.

Routing
-------

The router negotiates. In each pass every net takes its cheapest tree, and it may share a node with another net at a price. The price of sharing rises by 30 % each pass, and every node that is still shared after a pass keeps a history cost, so that nets stop taking turns in the same place. Only the nets still in conflict are ripped up and routed again. Each net may be ripped up 200 times (``--ripups N``), and the error names the net that ran out.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Step
     - Cost
   * - Metal1 along the row
     - its length
   * - Metal1 across the row
     - three times its length
   * - Metal2 across the row
     - four times the length of Metal1 along the row
   * - Metal2 along the row
     - sixteen times, because it closes every block track it passes
   * - Via1
     - four columns of Metal1

Metal1 crosses the gate contact band between the NMOS and PMOS rows only at a diffusion break, because each gate contact pad lies 0.03 um from the strap columns on either side. A net that joins a PMOS and an NMOS strap elsewhere takes a vertical Metal2 jumper. The route report gives the cell's Metal2 area and the number of block Metal2 tracks that cross the cell free at the worst of the seven offsets.

Pins and access regions
-----------------------

An ORFS block on ihp-sg13g2 has its Metal2 tracks at a 0.42 um pitch from x = 0, so a cell on site k sees them at one of seven offsets (0.06 um x k modulo 0.42), in either flip. Every signal pin therefore gets an access region, a Metal1 bar over three neighbouring routing nodes of one track (0.80 x 0.21 um), which holds a Via1_XX centred on a block track at every offset. The shortest such bar is 0.36 um plus the pad width. No Metal2 of another net comes within 0.21 um (M2.b) of the bar, which leaves the block's via and its Metal2 landing free in every row, whatever height OpenROAD picks within the pin. The router chooses the bar with the rest of the net, from every legal position, and prices its keep-out like any other shared node.

A bar takes 0.8 um of one track and keeps other nets 0.18 um away, so a cell needs about 1 um of free track for each signal pin. A four-site buffer cannot hold two pins, and the router stops on it without writing a layout.

Signal pins are the Metal1 of their nets, drawn on Metal1 pin purpose and labelled on Metal1 text purpose in the top cell. VDD and VSS are labelled on their rails. Inner Metal1 stays at least 0.11 um and Metal2 at least 0.11 um inside the cell sides, so that cells abut their own mirror images.

Abstracts and reports
---------------------

Before anything is written, the shapes of each net are merged layer by layer. Shapes without a net, such as diffusion, poly, implants and wells, are merged per layer. The GDS holds one boundary for each merged polygon. A GDS boundary has no holes, so a ring is written as one polygon that a cut of zero width opens to the outside. The LEF and the route report cut each merged shape into horizontal slabs, each spanning a whole horizontal run of the shape, so that a shape mirrored about a vertical axis gives the mirrored slabs.

The LEF has the size and CoreSite, each pin with the Metal1 and Metal2 of its net, and an obstruction over the Metal1 and Metal2 of every other net and over every Via1 cut, because V1.b holds between cuts of one net too. The supply pins hold all Metal1 of their nets, rails and straps alike.

The route report begins with the Metal2 figures and the access regions, then gives the router's shapes:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Line
     - Meaning
   * - ``metal2_area_um2 A``
     - the area of the cell's Metal2
   * - ``free_metal2_tracks F of T``
     - block Metal2 tracks that pass the cell free of its Metal2, at the offset with the fewest
   * - ``access NET x0 y0 x1 y1``
     - the access region of a signal pin, in microns
   * - ``NET LAYER x0 y0 x1 y1``
     - one slab of the Metal1, Via1 and Metal2 that the router drew, ordered by net name and layer
