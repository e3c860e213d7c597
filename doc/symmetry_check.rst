Pair symmetry check
===================

The router draws the two nets of a pair as mirror images about the cell's axis. ``rasinel symmetry --geometry`` checks the drawn result. It reads the pair nets and the axis from the stick and the router's shapes from the route report that ``rasinel layout --report`` wrote, mirrors each pair net's shapes about the axis, and measures the area by which they differ from the partner's shapes. It is the bench command of the specification row cml2cmos_1_pair_geometry.

Operation
---------

The command takes the stick and the route report of one cell, and in a signoff bench the extracted netlist that signoff judges::

    rasinel symmetry cells/NAME/NAME.stick --geometry build/route/NAME.txt --netlist $SIGNOFF_NETLIST

Both paths are relative to the project root, where signoff starts a bench command. The command reads the kit's rule values from ``$PDK_ROOT`` like ``rasinel layout``. The route report is the one that ``make layouts`` writes beside the GDS, so the report and the layout under test come from the same build. A fault whose build line draws the layout again must write the report in the same run. With ``--netlist`` the command first finds the cell's subcircuit in the netlist and each pair net among its nets, with names compared without case as SPICE does, so that the figure belongs to the circuit that signoff extracted.

In signoff/rasinel.toml the bench runs once, because the drawn shapes are the same at every corner:

.. code-block:: toml

    [[bench]]
    name = "cml2cmos_1_geometry"
    command = "build/tool/rasinel symmetry cells/rasinel_cml2cmos_1/rasinel_cml2cmos_1.stick --geometry build/route/rasinel_cml2cmos_1.txt --netlist $SIGNOFF_NETLIST"
    cell = "rasinel_cml2cmos_1"
    no_corners = "the drawn shapes do not depend on the corner"

The fault router_no_mirror of signoff/rasinel.toml takes the pairs as free nets in a copy of the router, builds that copy in build/fault_tool and draws rasinel_cml2cmos_1 again. INP and INN then route one after the other on their own, and the command measures 0.48525 um2 of Metal1 that differs in a copy built so, where the mirrored router gives 0.

Axis
----

The stick gives the axis in column units, on a column or half-way between two. The placer may insert diffusion breaks, which move columns off the stick's count, so the command places the stick again and takes the axis that the placer puts half-way between the gates of every two mirrored columns. The placed gates lie on the 5 nm grid, and so does every mirrored coordinate.

Difference
----------

For each pair and each layer of the report, the net's shapes are mirrored about the axis and compared with the partner's shapes on the same layer. The difference of a layer is the area covered by one of the two and not by the other, the symmetric difference of the two unions. A pair's difference is the sum over its layers. Shapes on a layer that only one net of the pair has count whole.

The command prints every pair and then the worst one, the first pair with the largest difference. The figure is the worst pair's difference rather than the sum over pairs, as the capacitance row gives its worst pair, so that the failing row names the pair to look at. Both figures are zero together, so the choice does not change the verdict.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Line
     - Meaning
   * - ``pair NET PARTNER: A um2``
     - the pair's difference, followed by each layer that differs and its area
   * - ``worst pair NET PARTNER``
     - the pair with the largest difference
   * - ``difference_um2 = A``
     - the worst pair's difference in square microns, exact to 1 nm2

A difference is a measurement, so the command prints it and exits 0, and the specification row fails it. For example, one Metal2 shape of a partner drawn 5 nm wider over 1.1 um prints ``difference_um2 = 0.0055``.

Errors
------

The command exits non-zero and prints no figure when the check cannot run. The message names the file and line.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Cause
     - Message at
   * - a stick or report that cannot be read
     - the file, at line 0
   * - a stick or placement error of ``rasinel layout``
     - the stick line, as doc/stick_format.rst describes them
   * - a stick without an axis, or without pair nets
     - the stick, at line 1
   * - a pair net with no shapes in the report
     - the stick line that declares the net
   * - a netlist that cannot be read, or that has no subcircuit of the cell
     - the netlist, at line 0
   * - a pair net that is no net of the cell's subcircuit
     - the stick line that declares the net
   * - a report line that is not a Metal2 figure, an access region or ``NET LAYER x0 y0 x1 y1``, a coordinate that is not a whole number of nanometres, a rectangle without area, or an empty line
     - the report line

A truncated report whose cut falls between lines reads without error, but the nets it lost are missing or differ from their partners, so the check still fails.
