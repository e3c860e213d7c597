Differential template
=====================

Differential cells, the CML cells and the bias cell among them, are drawn on one template. It is one row high, so that a differential cell placed in a block's row has VSS and VDD where the row's Metal1 followpins have them, and it carries the bias net NBIAS on a Metal3 track of its own, so that abutted differential cells share the bias line. Apart from that track, its stacks and the LEF, the template is the row template of row_template.rst: the same ties, wells, device columns, routing grid, pins and access regions. Every position is derived by ``rasinel`` at run time from the rule values of the kit's KLayout rule deck and the layer numbers of sg13g2.lyp, so the figures below are the ones that the current rule deck gives. The deck keeps the Metal2 and Metal3 rules as its Mn values and the Via2 rules as its Vn values.

A stick selects the template and names its bias net::

    template differential
    bias NBIAS

The bias line may end in ``output`` for the cell that drives the line; the default is ``input``. The bias net is a port of the cell and has no pin line, because its pin is the track.

Frame
-----

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Property
     - Value
     - Derivation
   * - Height
     - 3.78 um
     - 9 horizontal tracks of 0.42 um, the row height
   * - Width
     - whole 0.48 um sites
     - rounded up as in a row cell
   * - Rails
     - Metal1, 0.44 um wide
     - VSS centred on y = 0, VDD centred on y = 3.78, across the full width
   * - Ties and NWell
     - substrate tie under VSS, well tie under VDD, NWell over the PMOS
     - as in the row template, so that the cell's wells are tied inside
   * - Bias track
     - Metal3 from y = 0.74 to 0.94 um, from x = 0 to the cell width
     - centred on Metal3 track 2 (2 x 0.42 um); M3.a, which also equals V2.a with M3.c on both sides
   * - Boundary
     - prBoundary from (0, 0) to (width, 3.78)
     -

Bias stacks
-----------

Every NMOS gate on the bias net reaches the track through a stack on its gate contact, at the gate's x. The Metal3 track therefore joins the bias gates, and the router sees them as one terminal of the bias net. It joins the net's other terminals, such as the drain of a diode-connected device, to them on Metal1 and Metal2 as usual.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Shape
     - Extent
     - Rule
   * - Gate contact Metal1
     - 0.29 um wide, from y = 1.365 to 1.68 um
     - the Via1_XX pad, grown upwards to M1.d
   * - Via1
     - 0.19 um square centred on the gate contact at y = 1.47 um
     - V1.a
   * - Metal2
     - 0.20 um wide, from y = 0.695 to 1.615 um
     - M2.a; 0.05 um past both cuts, the endcap of V1.c1 and V2.c1; its 0.184 um2 meets M2.d
   * - Via2
     - 0.19 um square centred on the track at y = 0.84 um
     - V2.a; V2.c in the Metal2 and M3.c in the track

The gate contact Metal1 grows upwards because the straps' Metal1 lies below it. It comes within M1.b of a PMOS gate contact in the same column, so the column of a bias gate holds no PMOS. Bias gates are NMOS gates only.

The router treats the stack's Metal2 and Via1 as fixed geometry. No Metal2 of another net comes within M2.b of the stack, which closes the Metal2 nodes on the gate's column and on both neighbouring columns at the tracks y = 0.63, 1.05 and 1.47 um. Metal2 on the track at y = 1.95 um passes over the stack. No other Via1 comes within V1.b of the stack's cut. A pin's access region whose Metal2 keep-out would reach a stack is not offered, so the Metal2 rule of the row cells holds with the stacks in place.

Pins
----

Signal pins other than the bias net are Metal1, with access regions, exactly as in a row cell. The bias pin is the track, drawn on Metal3 pin purpose and labelled on Metal3 text purpose at the middle of the track. VDD and VSS are labelled on their rails.

Abutted differential cells join their tracks at the shared side. In a flipped row every cell is flipped alike, and the track lies at y = 2.94 um in all of them.

LEF
---

The LEF is written from the same merged geometry as the GDS.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Statement
     - Content
   * - ``CLASS``
     - ``BLOCK``, with ``SYMMETRY X Y`` and no site
   * - ``SIZE``
     - the cell width by 3.78 um
   * - Bias pin
     - the Metal3 track alone, ``DIRECTION`` from the bias line, ``USE SIGNAL``
   * - Signal pins
     - the Metal1 and Metal2 of their nets, as in a row cell
   * - Supply pins
     - all Metal1 of their nets, rails and straps alike, ``SHAPE ABUTMENT``
   * - ``OBS``
     - the Metal1 and Metal2 of every net without a Metal1 pin, the bias net's included, every Via1 and Via2 cut, and Metal3 of any net other than the bias net

The cuts of pin nets are obstructions too, because V1.b and V2.b hold between cuts of one net. The stacks' Metal2 is obstructed and not part of the bias pin, so that a block router reaches the bias net on Metal3 only.

Resistors
---------

Resistors are rppd unit bars in a band right of the device columns, drawn as the stick format describes them. All resistors of a differential cell are built from one unit, so that the ratios of the cell hold at every corner.

The kit's ``rppd`` subcircuit and its r3_cmc model widen the bar by 12 nm in all, and each head adds 35 ohm um / W, 70 ohm for a 0.5 um bar, at every corner. A unit is therefore R = Rs x L / (W + 0.012 um) + 2 x 35 ohm um / W. ngspice with the kit's models at 0.1 V gives these figures within 0.1 %:

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Corner
     - Rs (ohm per square)
     - Unit of 0.5 by 1.5 um (ohm)
   * - typical (res_typ)
     - 260
     - 902
   * - best case (res_bcs)
     - 234
     - 826
   * - worst case (res_wcs)
     - 286
     - 978

Verification
------------

The test cell rasinel_case_differential_pair (tests/cases/differential_pair.stick) holds a pair on a tail of two bias devices and a diode-connected device that sets the bias, with a hand-written schematic beside its stick. The configuration tests/cases/template_cases.toml, which also holds the resistor band's test cell, reads the layout from build/cases, or from another folder given with ``-D cases=FOLDER``::

    rasinel layout tests/cases/differential_pair.stick --gds build/cases/gds/rasinel_case_differential_pair.gds \
        --lef build/cases/lef/rasinel_case_differential_pair.lef
    signoff run tests/cases/template_cases.toml --only drc,lvs,lef

The tail devices' gates meet only through the track, so LVS fails if a stack is broken. The same configuration holds two test cells of mirrored pair routing with their hand-written schematics: rasinel_case_mirror_pair (tests/cases/mirror_pair.stick), a pair on a tail of two bias devices with diode loads, whose inputs and outputs are pairs and whose tail is a self net, and rasinel_case_mirror_load (tests/cases/mirror_load.stick), a five-transistor mirror-load stage whose diode node is free. The unit tests check the reader's template and bias errors, the track and every stack against the values above, the routes' spacing from the stacks, and the LEF.

Cells without a bias net
------------------------

A differential cell without a bias line, such as a termination of two resistors, has no Metal3 track and no stacks. It interrupts the bias line of the cells beside it.
