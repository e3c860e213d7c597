Routed block
============

The routed block proves that every row cell of the library places, routes and passes the kit's DRC and LVS beside the kit's cells in a real ORFS flow.
It is also the example for a design that uses the library.

Design
------

``rasinel_block`` (block/rasinel_block.v) is a four-stage register chain with kit logic between the stages.
Two 4-bit input registers feed a 4 x 4 multiplier, whose 8-bit product is registered and added to an 8-bit accumulator.
A last register takes the accumulator's parity, and its Q_N drives an output.
Every register is a rasinel_sccerrb_1, instantiated by name with its RESET_B on the block's ``rst_n``.
Yosys maps the multiplier, the adder and the parity tree to kit cells.

========= ========= =================================
Port      Direction Function
========= ========= =================================
clk       input     clock, 3.0 ns in block/rasinel_block.sdc
rst_n     input     asynchronous clear of every register
a, b      input     4-bit operands
sum       output    8-bit accumulator
parity_n  output    inverted parity of the accumulator
========= ========= =================================

Flow
----

``make block`` runs scripts/block.sh, which calls ORFS's Makefile in $FLOW_HOME with block/config.mk on every core that the run may use.
The flow works in build/block/flow, and the script copies 6_final.odb, 6_final.gds and 6_final.v to build/block, where signoff's routed check reads them through [routed] in signoff/rasinel.toml.
It prints the cell count, the utilisation and its own time.

The library enters through ADDITIONAL_LEFS (lef/), ADDITIONAL_GDS (build/gds, from ``make layouts``) and the platform's per-corner Liberty variables (lib/).
The settings that differ from the platform's defaults are these.

==================== ======================================== ======================================================
Variable             Value                                    Reason
==================== ======================================== ======================================================
CORE_UTILIZATION     30                                       the detailed router's time, below
PLACE_DENSITY        0.5
MAKE_TRACKS          block/make_tracks.tcl                    tracks at 0.48 um across and 0.42 um up, on the sites
FASTROUTE_TCL        block/fastroute.tcl                      30 % of each layer held back from global routing
FILL_CELLS           sg13g2_fill_1, _2, _4 and _8             no decap cells as fill
OR_SEED              1                                        a fixed seed for the detailed router
==================== ======================================== ======================================================

With the platform's own tracks, whose Metal2 pitch of 0.42 um misses the 0.48 um sites, OpenROAD's pin access sees each placement of a cell at another track offset and the flow took 673 s on two cores (design review B9).
On the technology LEF's pitches every placement in one orientation looks the same, and pin access runs once for each master and orientation.
The detailed router's time still depends on the placement: on two cores it took 173 s at 40 % utilisation, 81 s at 30 % and 203 s at 25 %, in runs of the same netlist that differ only in CORE_UTILIZATION and PLACE_DENSITY.

Results
-------

================================ ==========================
Figure                           Value
================================ ==========================
Cells, fill and decap excluded   209
rasinel_sccerrb_1                25
Cell area                        3128 um2
Utilisation                      32 %
Flow time on two pinned cores    168 s
signoff routed                   DRC clean, LVS matched
================================ ==========================

The figures come from ``taskset -c 0,1 bash scripts/block.sh`` and ``signoff run signoff/rasinel.toml --only routed`` with the layout of rasinel_sccerrb_1 that has the stacked NMOS pair in its third clock inverter (design review B22).
