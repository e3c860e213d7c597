Pair symmetry check
===================

The router draws the two nets of a pair as mirror images about the cell's axis. ``rasinel symmetry --geometry`` checks the drawn result. It reads the pair nets and the axis from the stick and the router's shapes from the route report that ``rasinel layout --report`` wrote, mirrors each pair net's shapes about the axis, and measures the area by which they differ from the partner's shapes. It is the bench command of the specification row cml2cmos_1_pair_geometry.

Operation
---------

The command takes the stick and the route report of one cell::

    rasinel symmetry cells/NAME/NAME.stick --geometry build/route/NAME.txt

Both paths are relative to the project root, where signoff starts a bench command. The command reads the kit's rule values from ``$PDK_ROOT`` like ``rasinel layout``. The route report is the one that ``make layouts`` writes beside the GDS, so the report and the layout under test come from the same build. A fault whose build line draws the layout again must write the report in the same run.

In signoff/rasinel.toml the bench runs once, because the drawn shapes are the same at every corner:

.. code-block:: toml

    [[bench]]
    name = "cml2cmos_1_geometry"
    command = "build/tool/rasinel symmetry cells/rasinel_cml2cmos_1/rasinel_cml2cmos_1.stick --geometry build/route/rasinel_cml2cmos_1.txt"
    cell = "rasinel_cml2cmos_1"
    no_corners = "the drawn shapes do not depend on the corner"

Axis
----

The stick gives the axis in column units, on a column or half-way between two. The placer may insert diffusion breaks, which move columns off the stick's count, so the command places the stick again and takes the axis half-way between the gates of the nearest two device columns that mirror each other about it. For an axis on a device column both are that column's gate. The placed gates lie on the 5 nm grid, and so does every mirrored coordinate.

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
   * - no device columns that mirror each other about the axis
     - the stick, at line 1
   * - a pair net with no shapes in the report
     - the stick line that declares the net
   * - a report line that is not a Metal2 figure, an access region or ``NET LAYER x0 y0 x1 y1``, a coordinate that is not a whole number of nanometres, a rectangle without area, or an empty line
     - the report line

A truncated report whose cut falls between lines reads without error, but the nets it lost are missing or differ from their partners, so the check still fails.
