Design review
=============

The plan was reviewed before any design work by review passes that had no part in it and that saw only the requirements and the plan.
They worked concrete cases through it by hand, with a few short schematic-level ngspice runs on the kit's models, and the plan was changed for each fault they could show (R1 to R12).
A second set of cases (S1 to S3) came from reading the plan and the specification, with nothing simulated, and was judged by reasoning because none of the parts concerned exists yet.
Cases B1 and B2 were found while the first cell was built and signed off.
After the first cell could not be routed in a block, the plan was changed, and one review pass that had no part in the change got the requirements, the whole plan and the change (R13 to R16).
Cases B3 to B7 were found while the cell was made routable in a block.
Cases C1 to C12 were found while rasinel_sccerrb_1 was characterised, C9 to C12 by a review pass that had no part in the change that starts the searches from the committed Liberty.
Cases B8 to B10 were found while the routed block was built, B11 while the differential template was built, and B12 while rasinel_cmlbias was drawn.
Cases B13 to B17 were found while rasinel_cml2cmos_1 was drawn with mirrored pair routing, and B18 to B21 by running the layout tool on wrong sticks and options.
Case B22 came from a bench of the first capture after a held D over mismatch, and B23 from comparing the documents with the extracted cells.

A test that exists is named as covering its case.
A test that a later step adds is given with its milestone: 1 for the rest of the first release (rasinel_cml2cmos_1, rasinel_cmlbias, the characterisation of rasinel_sccerrb_1, the routed block and the planted faults), 2 for the remaining cells, 3 for the demonstrator.
Severity is high where the plan as written gives a wrong product or a false pass, and medium where a check would still stop the fault or where it weakens a proof.

.. list-table::
   :header-rows: 1
   :widths: 5 36 8 29 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The diode node of the PMOS mirror load in rasinel_cml2cmos_1 joins devices on both sides of the axis.
       Routed as its own mirror image, its first step claims the drain of the other pair device, which is a pin of the output net.
       Rip-up cannot free a pin, so either no layout is written or the two nets are shorted.
     - high
     - Every net has a symmetry class (pair, self or free).
       Free nets are routed after the others and may cross the axis.
       The stick reader rejects a pair or self net whose pins are not mirror images, and names the net.
     - The test cell rasinel_case_mirror_load (tests/cases/mirror_load.stick) routes with the diode node free and passes signoff drc and lvs through tests/cases/template_cases.toml.
       The same stick with the node declared self fails at read, naming it (stick unit tests).
       signoff drc and lvs on rasinel_cml2cmos_1.
   * - R2
     - An open bias (rppd into a diode) sets the swing to (VDD - V_GS) x R_load / R_bias.
       Schematic runs moved it from 0.314 V at typ to 0.245 V at slow and 0.391 V at fast.
       That is a ratio of 1.58, where a 0.3 V window of plus or minus 15 % allows 1.35.
     - high
     - rasinel_cmlbias is a replica loop that holds the load drop at 0.25 x VDD, set by an rppd divider.
       Its amplifier is biased from a separate rppd branch, which leaves the loop no zero-current state.
       The swing limit becomes 22 % to 28 % of VDD, and start-up and phase margin get rows of their own.
     - Milestone 1 with rasinel_cmlbias: replica swing at every corner and over 30 mismatch samples, start-up from 10 ns and 1 us supply ramps, and the loop bench (see S2).
       Milestone 2: the swing rows of rasinel_cmlbuf_1 and rasinel_cmos2cml_1.
   * - R3
     - At slow, the kit's buf_1 driving 30 fF from an ideal 1.5 GHz input peaks at 91.3 % of VDD at 50 % duty and 85.8 % at 45 %, before extraction.
       A single mirror-load receiver with a 0.2 V input at slow never toggled its inverter.
       Its duty spread from 37 % to 52 % over corners, because its balanced level and the inverter's trip point drift apart by up to 94 mV.
     - high
     - rasinel_cml2cmos_1 is rated for 30 fF with an output stage no smaller than buf_2, and rasinel_cml2cmos_2 for 60 fF.
       The receiver's balanced output tracks the trip point of the inverter after it (a self-biased complementary stage, or two mirror-load stages into cross-coupled inverters).
       The receiver is proved at schematic level at every corner before it is drawn.
       2.5 GHz stays a stretch row.
     - Milestone 1 with rasinel_cml2cmos_1: rate and duty benches at 1.5 GHz into 30 fF at every corner, at 0.2 V and 0.4 V swing, sine and square, with NBIAS from rasinel_cmlbias, and a 100 MHz sine case.
       Milestone 2: the same for rasinel_cml2cmos_2 into 60 fF.
   * - R4
     - The platform has Metal1 followpins at a 7.56 um pitch and no macro grid, so the rows alternate VSS and VDD every 3.78 um.
       A two-row differential cell with VSS at the bottom and VDD at the top shorts the supplies when placed with no halo.
       With the platform's 40 um halo neither rail is fed.
     - high
     - Differential cells are one row high (9 tracks, 3.78 um) with VSS at the bottom and VDD at the top.
       Blocks place them on rows with no halo, and the neighbouring followpins feed them.
       NBIAS moves to Metal3 track 2.
     - Milestone 3: signoff grid and lvs on the routed demonstrator, and a check in its extracted run that the converter output toggles.
       The row template built now has the same height and rails.
   * - R5
     - If the router_no_mirror patch routes INP and INN separately on a symmetric obstacle map, the shortest routes have equal lengths and via counts.
       Moving one jog by a track changes the capacitance by under 0.04 fF, below the 0.05 fF floor, so the capacitance row still passes and the fault goes uncaught.
       A pair net missing from the netlist would also compare as 0 against 0.
     - medium
     - The fault is caught by geometry. ``rasinel symmetry --geometry`` mirrors each pair net's shapes from the route report and fails on any difference, and the router's mirror test fails too.
       The capacitance row stays as the proof of symmetry, and its result under the patch is recorded.
       A missing pair net or an unparsed line fails.
       Single-ended nets keep one track away from pair nets, or a mirrored dummy is drawn.
     - The fault router_no_mirror in signoff/rasinel.toml, which row cml2cmos_1_pair_geometry catches, and the router's mirror test.
       Unit tests of ``rasinel symmetry --geometry``: a mirrored pair passes, a 5 nm difference fails, unequal differences in both orders, and a missing net and a garbled line fail.
       The capacitance command and its tests at the floor and above it come with the converter's characterisation.
   * - R6
     - With 7 x 7 delay tables, 4 x 4 constraint tables and bisection from 4 ns down to 1 ps, a flip-flop needs about 1,000 transients per corner.
       The first release alone takes about 34 minutes on two workers against a 15-minute slot, and milestone 2 over two hours.
       The CI plan had no margin and did not count the rebuild that a C++ fault needs.
     - high
     - Delay tables are 5 x 5 with 30 fF among the loads, and constraint tables 3 x 3.
       Each search starts from the neighbouring point's result in a 16 ps bracket and stops at 1 ps, and each transient ends three CLK-Q delays after its last edge.
       ``rasinel char --plan`` caps the count at 300 transients per flip-flop and 80 per differential cell at each corner.
       CI is planned at 45 minutes on two pinned cores with each step timed, and a fault that patches C++ builds in its own relative folder.
     - Now: CI prints the time of each step.
       Milestone 1 with the characterisation of rasinel_sccerrb_1: ``rasinel char --plan`` passing at 300 and failing at 301.
   * - R7
     - sg13g2_dfrbp_1 has a 2.80 fF clock pin (4.0 fJ a cycle at 1.2 V) but 31.8 fJ a cycle of internal clock energy, and a 100 uA converter tail adds about 600 fJ a cycle at 200 MHz.
       A hand sum of C x VDD^2 plus static current sees about 14 % of the total.
       With the sine at the converter's input, the registers only ever see a square edge.
     - high
     - In the sine run a stub replaces the converter and drives the register clock net directly with a 0 to VDD sinusoid.
       Each clock source has its own supply, and static, clock and total energy are measured apart.
       The hand sums add each register's internal clock energy (from Liberty in the square run, from its bench in the sine run) and the (pi^2 / 2)(R C / T) C VDD^2 loss of the net.
       Each clock term must lie within 25 % of its sum.
     - Milestone 3: the comparison on a small case, which must fail with one clock-pin capacitance doubled and with VDD in place of VDD^2, and the net alone under a sine at two frequencies, which must scale as R C / T.
   * - R8
     - The contacted gate pitch from the rule values is 0.13 + 0.16 + 2 x 0.11 = 0.51 um, and the Metal2 pitch is 0.48 um.
       A 0.21 um Via1 pad must lie within 0.145 um of its strap's centre to keep 0.18 um of Metal1 from the next strap.
       On a 0.48 um grid, 7 columns in every 17 have no track that close, so the router either breaks M1.b or gives up.
     - high
     - The placer hands the router a vertical track on every strap and gate, and Metal2 runs on those tracks (0.20 um width plus 0.21 um space is under 0.51 um).
       The mirror axis lies on a column centre or half-way between two columns.
       The block router reaches the Metal1 pins off its grid, as it does the kit's.
     - Now: a router unit test of 17 contacted columns, each strap on its own net, which must route completely and keep 0.18 um of Metal1 between every via pad and the neighbouring straps, the same cell under signoff drc in signoff/cases.toml, and signoff drc and lvs on rasinel_sccerrb_1.
       Milestone 1: drc and lvs on rasinel_cml2cmos_1, and the routed block.
   * - R9
     - An open bias needs about 6.5 kohm, 25 squares or 12.5 um of rppd at the 0.5 um minimum width, which is longer than the template is tall.
       The stick had no resistor entry and the placer placed only transistors.
       signoff LVS does not compare resistor bodies, so a wrong value would pass.
     - high
     - The stick gets resistor entries built from one unit bar per cell family (width, length, series and parallel counts), so ratios hold by count.
       Bars are drawn in a band of their own with the pSD, SalBlock and head geometry of the rule values.
     - Milestone 1 with rasinel_cmlbias: a placer unit test with odd and even unit counts, and signoff drc and lvs on rasinel_cmlbias.
       Milestone 2: the rasinel_term bench, with each extracted resistor within 2 % of its stated value at typ, and drc and lvs on rasinel_term.
   * - R10
     - The plan characterised only CLK-Q, setup and hold.
       signoff requires every arc that the function implies and simulates recovery, removal and pulse width, so rasinel_sccerrb_1 would fail liberty and arcs.
     - medium
     - The clear arc from RESET_B, its recovery and removal tables and the minimum pulse widths are characterised within the transient cap.
     - Milestone 1 with the characterisation of rasinel_sccerrb_1: signoff liberty and arcs at all three corners.
   * - R11
     - The demonstrator's registers reset only to 0, and a 4-bit LFSR with XOR feedback stays at 0000 from reset.
       The multiplier then sees no data, and the activity is 0 instead of 0.5.
     - high
     - XNOR feedback, for which 0000 is a legal state and 1111 the lock-up state.
     - Milestone 3: the demonstrator's Verilator bench checks the LFSR sequence from reset, and the energy runs check the measured activity.
   * - R12
     - The 3 sigma offset of the input pair is about 25 mV with the kit's mismatch parameters.
       It moves the crossings of a 0.2 V sine input by about 4 % of the period, most of the 45 % to 55 % duty window.
     - medium
     - The duty limit also holds over 30 mismatch samples at typ.
     - Milestone 1 with rasinel_cml2cmos_1: the duty row with 30 samples.
   * - S1
     - The hold search needs a CLK-Q delay, so it only runs cases in which Q switches.
       In rasinel_sccerrb_1 the capture of a 1 is gated by Q_N, and only that side is conditional (Energy Recovery Flip-Flops and Resonant Clocking of SCCER Flip-Flop in H-Tree Clock Network, section III.4).
       Take a 120 ps window, 40 ps of evaluation and Q_N rising 100 ps after CLK.
       With Q at 1 capturing a 0, a D rising at 45 ps is blocked until 100 ps and has 20 ps left, so the search writes about 45 ps.
       With Q and D both at 0, Q_N is high all through the window, D rising at 45 ps has 75 ps to discharge the node, and Q wrongly becomes 1.
       The true hold is about 80 ps, and OpenSTA passes a shift register that fails.
       The figures are consistent and the case holds.
     - high
     - Not built yet (characteriser).
       Hold is searched from both old values of Q.
       Where Q must not change, a run passes only if Q and the latch keep their state until the next rising clock edge.
       The larger hold goes into Liberty.
       Both starting states fit in one transient of two clock cycles, so the transient cap of R6 still holds.
     - Milestone 1 with the characterisation of rasinel_sccerrb_1: the hold search at one table point against a 1 ps sweep of the data edge from both old values of Q, and the choice of the larger hold tested with unequal values in both orders.
   * - S2
     - NBIAS is the loop's dominant pole, so a lighter load raises the crossover and lowers the phase margin, yet the margin is taken only at the largest load.
       Take 100 kohm at the amplifier output, a loop gain of 50 and a second pole at 2 GHz.
       300 fF gives a crossover near 263 MHz and 84 degrees, and 20 fF (one converter) gives 2.5 GHz and 41 degrees.
       The arithmetic holds (the case's 82 degrees leaves out the dominant pole's last degree).
       With these values the margin reaches 60 degrees only above about 56 fF, and the cell alone, with no converter attached, has less than those 20 fF.
       The case holds.
     - high
     - The loop bench runs at no load on NBIAS (the cell alone) and at the largest stated load, 300 fF, and signoff holds each to the 60 degree limit.
       Start-up is shown at both loads from both supply ramps.
       rasinel_cmlbias carries about 42 fF of gate capacitance on NBIAS, which keeps its unloaded margin at 72 degrees or more in the schematic (doc/cells/rasinel_cmlbias.rst).
     - signoff spec rows cmlbias_phase_margin and cmlbias_startup, on the schematic until the cell is drawn, and the bench tests of the test command.
       The bench's choice of the lowest margin among several unity crossings is not yet tested with unequal margins in both orders.
   * - S3
     - About 16 registers (4 in the LFSR and about 12 in three pipeline stages) at about 3 fF of clock pin give 48 fF, and roughly 70 fF with wire.
       rasinel_cml2cmos_1 is rated for 30 fF, 1.9 fF a register.
       Buffers would square the sine and add energy that the hand sum leaves out, and no buffers would overload the converter.
       The arithmetic holds, and the pins alone exceed 30 fF even with 12 registers and no wire, so the case holds.
       The sg13g2_dfrbp_1 build (2.80 fF a clock pin) loads its net the same way.
       The kit's Liberty limits its cells to a fanout of 8, and signoff's electrical check holds every net to its driver's limits, so the converter's own Liberty must state a fanout limit that the net meets.
     - medium
     - Resolved by R13, which replaces this fix.
       The demonstrator keeps the clock tree that OpenROAD builds, and rasinel_cml2cmos_1 drives only the tree's root within its 30 fF rating.
     - Milestone 3: signoff timing (clocks, electrical) of the demonstrator, as for R13.
   * - B1
     - signoff's spec row sccerrb_1_area takes rasinel_sccerrb_1.area_um2 as the bounding box of every layer, 56.89 um2, because the rails and the NWell reach past the cell boundary as in the kit's cells.
       signoff's lvs check reports the same figure from the boundary as 47.17 um2.
       Measured as a bounding box, the kit's own sg13g2_dfrbp_1 gives 63.22 um2 against the 52.62 um2 limit taken from it.
     - medium
     - No change to the design: the overhangs are what lets the cell abut the kit's cells.
       The row stays open with a reason that starts with 'tool:', and the test command checks the area from the LEF size against the limit instead.
     - The cell area step of the test command, and the unit tests of its area check (the limit itself passing, 5 nm past it failing, a missing or garbled LEF failing).
   * - B2
     - After extraction, RESET_B low at the slow corner left Q above 10 % of VDD 0.7 ns later, because the reset inverter's 0.42 um PMOS drove the 1.54 um of gate on R.
       The schematic had passed.
     - medium
     - The reset inverter's PMOS XMP5 was widened to 0.84 um.
       RESET_B to Q fall after extraction is now 505 ps at the slow corner.
     - The extracted function benches of the test command at all three corners.
   * - R13
     - ORFS always builds a clock tree, so the sine stub would drive a buffer and the converter's rating would be checked on a few fF.
       Without a tree, signoff's block timing fails twice, because it needs a built tree and the kit's fanout limit of 8 holds on clocks too.
       A buf_2-class driver gives about 181 ps of slew into 85 fF at typ, over the 150 ps limit at clock pins.
     - high
     - The demonstrator keeps the tree that OpenROAD builds, and the converter drives its root within its 30 fF rating.
       The sine run replaces converter and tree by a stub that drives each leaf clock net.
       The square hand sum adds the tree buffers' internal energy and every clock net's C VDD^2.
     - Milestone 3: signoff timing (clocks, electrical) on signoff/mult.toml, and the sine run's check that the stub drives every leaf net.
   * - R14
     - A hold search from the kept state that watches Q and the latch until the next rising edge adds at least 6.3 ns to each transient at the 2.5 ns clock transition point.
       Eighteen more searches of 6 to 12 runs each take 18 % to 36 % of the 300-run cap.
     - medium
     - The kept state is run once at each point, at the hold found with Q changing, and searched only where Q or the latch moves.
       Staying put is judged until CLKBD has fallen plus three CLK-Q delays.
     - Milestone 1 with the characterisation of rasinel_sccerrb_1: ``rasinel char --plan`` at its cap, and a characteriser test at one point where the kept-state hold is the larger.
   * - R15
     - VDD in place of VDD^2 lowers a C VDD^2 term by 17 % at 1.2 V, and a doubled clock pin on one register adds 4.0 fJ to a 35.8 fJ sum (11 %).
       Both sit inside a 25 % tolerance on the whole sum.
     - medium
     - The net term is judged on its own, from the driver's or stub's own supply, against (C_net + sum of C_pin) VDD^2 within 10 %.
       The registers' supply is judged separately within 25 %.
     - Milestone 3: the two planted copies on a two-register case, which must fail the net-term comparison.
   * - R16
     - The platform's Metal1 and Metal3 tracks lie at 0.48 um in y, so 3.78 um rows fall at eight y offsets, and OpenROAD put sg13g2_dfrbp_1's D access point at a different height in each of eight rows.
       A pin checked at seven x offsets in one or two rows can pass and still meet in-cell Metal2 in another row.
     - medium
     - The pin access test places every row cell at the seven x offsets in eight consecutive rows, in both flips.
       A pin's access region is a Metal1 bar that takes a Via1 on every block track offset, and no Metal2 of another net comes within spacing of it.
     - Now: the OpenROAD pin access test of the test command (``scripts/pin_access.sh``), and the router unit tests of the access region at its limit and of the Metal2 keep-out 5 nm inside its spacing.
       Milestone 1: the routed block.
   * - B3
     - With an access region on every signal pin, a pin needs a 0.8 um Metal1 bar on a track that no other net comes near.
       The four-site buffer of tests/cases (inverter_pair.stick) stops at the rip-up limit with its two bars.
       The free tracks of the 17-column case with 35 signal pins (columns_17.stick) hold 28 bars.
     - medium
     - No change to the rule, because a row cell that a block cannot reach is of no use.
       The router stops on such a cell and writes no layout, and it refuses the 17-column case before routing (B21).
       The Via1 landing of R8 is now tested on columns_17_straps.stick, the same columns with internal nets, and the writer tests use a five-site buffer.
       columns_17.stick stays in signoff/cases.toml as a listed miss.
     - The command-line test that the four-site buffer leaves no layout, the router unit test that stops it at the rip-up limit, and the drc row of rasinel_case_columns_17 in signoff/pending.
   * - B4
     - Every gate has its contact pad in the band between the NMOS and PMOS rows, 0.03 um from the strap columns on either side.
       A net that joins a PMOS and an NMOS strap therefore crosses the band on Metal1 only at a diffusion break, and elsewhere on a vertical Metal2 jumper that closes about two block tracks.
       rasinel_sccerrb_1 keeps 6.4 um2 of Metal2 and 3 of 32 block tracks free at the worst offset, where sg13g2_dfrbp_1 has none and all tracks free.
     - medium
     - Metal2 is priced at four times Metal1 vertically and sixteen times along the cell, so that jumpers are short and vertical, and the pins' access regions are kept clear of it.
       Freeing most tracks needs a template with staggered gate contacts, which is not built.
     - The route report's Metal2 area and free track count, compared with KLayout's reading of the GDS by tests/metal2_figures.py, and the routed block.
   * - B5
     - The rnd_07 stick routed and then failed the kit's M1.b at 0.17 um.
       A slot fill between two shapes of net n0 narrowed the gap between two straps of n0, and fills were compared only with the shapes drawn before them.
     - medium
     - Fills are compared with every shape of the net, other fills included, until no two lie closer than the spacing.
     - signoff drc on rasinel_case_slot_fill_notch in signoff/cases.toml.
   * - B6
     - One rip-up count for the whole cell stopped five independent copies of the first cell, and two copies that share CLK and RESET_B never routed.
       A router that rips up only the nets in the way also cycled between the same few nets.
     - high
     - The router negotiates: every net takes its cheapest tree while sharing is priced, the price rises with each pass and shared nodes keep a history cost.
       Each net may be ripped up 200 times, and the error names the net that ran out.
       The reset inverter of rasinel_sccerrb_1 moved beside the gates that it drives, which shortened R and the crossings of DB and n2.
     - The router unit test of the per-net limit, and signoff drc on rasinel_case_two_flip_flops in signoff/cases.toml.
   * - B7
     - OpenROAD's pin access on rasinel_sccerrb_1 at its 112 placements took 32 CPU minutes (4 min 16 s on eight cores), and 889 s and 778 s in two CI runs on two pinned cores.
       Four flip-flops at that cost would take about 64 minutes, over CI's 60.
     - medium
     - Not fixed yet.
       The kit's sg13g2_dfrbp_1, the test's control, now fills only two rows (28 placements), which hold its four orientations.
       The time grows with the number of placements, about 18 CPU seconds for each placement of rasinel_sccerrb_1 against 3 to 4 for sg13g2_dfrbp_1.
       Pins cut down to their access regions, with the rest of each net under OBS, saved 30 % but left Q and Q_N one access point in some placements, so that was not taken.
       The cell's denser obstruction is the next suspect, to be measured before the second flip-flop lands.
     - The time of the pin access step in the test command's log.
   * - B8
     - In the routed block the NWell of rasinel_sccerrb_1, which runs 0.24 um past the cell side at y = 1.71 um, came 0.27 um from the NMOS diffusion of the sg13g2_xnor2_1 beside it (NW.d, 0.31 um), twice.
       The kit's own wells end at 1.75 um, and thirteen kit cells have NMOS within reach of the overhang.
       The abutment check passed, because its three default kit cells are not among them.
     - high
     - The well edge lies NW.c below the widest PMOS, at 1.86 um.
       The abutment check also abuts sg13g2_xnor2_1, sg13g2_a21oi_1, sg13g2_nor4_2 and sg13g2_and3_2, and with the well edge at 1.71 um it failed NW.d 65 times.
     - signoff abutment and routed.
   * - B9
     - In the routed block with the platform's tracks (Metal2 at 0.42 um) OpenROAD's pin access ran twice, before global and before detailed routing, on 193 distinct placements of the block's cells, and the 25 of rasinel_sccerrb_1 cost the most (B7).
       The flow took 673 s on two cores against a plan of 5 minutes.
     - medium
     - The block lays its tracks on the technology LEF's pitches (0.48 um across, 0.42 um up), on which the sites and rows fall, so every placement of a cell in one orientation is the same to pin access.
       Pin access then saw 49 or 50 distinct placements, and the flow took 173 to 186 s at 30 % utilisation, where the detailed router's time varies with the placement (doc/routed_block.rst).
       A design with the platform's tracks still reaches every pin (scripts/pin_access.sh), at the cost of B7.
     - The routed block step of the test command, which prints its time.
   * - B10
     - In the routed block OpenROAD dropped a Via1 0.02 um from a Via1 inside rasinel_sccerrb_1 (V1.b, 0.22 um), because the LEF obstructed only Metal1 and Metal2.
     - high
     - The LEF obstructs every Via1 cut of the cell, pins' own included.
     - The LEF writer's unit test, and signoff routed.
   * - B11
     - A differential cell with no bias net, such as rasinel_term, gets no Metal3 track, so a row of abutted CML cells with it in between carries NBIAS in two pieces.
       The template draws the bias stacks on NMOS gates only, with no PMOS in their columns, because a grown gate pad would come 0.165 um from a PMOS gate contact (M1.b, 0.18 um).
     - medium
     - Not fixed yet.
       rasinel_term is a milestone 2 cell; its stick is to carry the track with no stack, or a block joins the pieces.
     - Milestone 2 with rasinel_term: signoff routed on a block that abuts it between two CML cells.
   * - B12
     - In the first layout of rasinel_cmlbias the router joined a Via1 pad to a resistor head whose corner it overlapped by 35 nm by 5 nm, which left a Metal1 neck under M1.a.
       The router took any touch of a pad and a fixed shape as a join.
     - high
     - A pad joins a fixed shape of its net only where they share at least the minimum wire width along one side; a thinner touch is refused like a notch.
       rasinel_sccerrb_1 and every router case came out byte-identical.
     - signoff drc on rasinel_cmlbias.
   * - C1
     - rasinel_sccerrb_1 stores no 0 when its clock edge takes 2.2 ns or more from 20 % to 80 %, at the typical and fast corners.
       The window closes while CLK is still low on the evaluation transistor, which cannot then pull S down against the latch.
       A 2.5 ns clock slew, the top of the kit's tables, gave a CLK-Q of 12 ns in the first Liberty.
     - high
     - CLK has its own slew axis up to 1.5 ns and a max_transition of 1.5 ns.
       A faster evaluation stack or a weaker latch pull-up would lift the limit and is not built.
     - The delay decks, whose captures must cross within their event.
   * - C2
     - A delay measurement took the first crossing after the edge with no end, so a capture that failed gave the crossing of a later event as its delay.
     - high
     - Every measured crossing must lie before its event's end, or the run fails and names it.
     - The delay decks of ``make liberty``.
   * - C3
     - Leakage taken at the end of a 6 ns hold was up to 57 times the operating point (24.9 nW against 433 pW with CLK low, D high and Q low).
       The precharged node X charges n3, n2 and n1 through weakly-on devices for far longer.
     - high
     - Leakage is an operating point of a copy of the cell for each state, started from every net of that state in the pin deck's transient.
       Nodesets on the latch alone lost the state with CLK high.
     - signoff arcs, leakage items.
   * - C4
     - A rise of D shares X's charge, and the weak pull-up takes nanoseconds to restore it.
       A CLK pulse measured 0.3 ns after D rose came out at 247 ps where signoff's run, with D risen a full step earlier, needed more than 263 ps (slow corner).
       A CLK-Q measured 0.5 ns after D rose gave a Q_N slew 6 % under signoff's.
     - high
     - Every measured edge waits 2.5 ns after the edges that set its state.
     - signoff arcs, pulse and slew items.
   * - C5
     - A vector that nutmeg makes after a transient belongs to that transient's plot and is gone after the next one, so a search that starts from its neighbour's result read nothing.
     - medium
     - Every result is declared in the const plot before the first transient, and each later assignment updates it.
     - The setup and hold deck, whose starts fail the run when they cannot be read.
   * - C6
     - The characterisation of one cell at three corners takes 14.6 CPU minutes, and took 503 s in CI on two pinned cores, against a plan of 4 minutes.
       Each Newton iteration costs about 0.34 ms in the PSP models, and the searches run 4 events a transient for 121 transients at each corner.
     - medium
     - Each search starts from its own point's result in the committed Liberty and, where the cell has not changed, keeps it in two transients (doc/characterisation.rst, Committed results).
       The characterisation step then took 190 s in a run of .ci/run on a clean clone of commit 22a154d pinned to two cores, with 156 transients a corner.
       Starts from the neighbours alone cannot meet the plan: a model of the searches on the measured tables gave at best 100 transients a corner for setup and hold alone, because a miss of d picoseconds costs about 5 + 2 log2(d / 8) transients and the starts miss by 20 ps to 150 ps even when taken from another corner's tables.
       Searches now start from a plane through three neighbours, which cut the setup and hold deck from 141 to 121 transients, and the delay decks measure the clear in one state, whose being the slowest the pin deck checks.
       Two cuts were measured and not taken: a secant step on the CLK-Q push-out inside the bracket took 133 transients where halving took 121, and constraint slews up to 1.0 ns in place of 2.5 ns saved 16 % of the setup and hold deck.
       Looser tolerances were measured on one corner's decks and not taken either: a charge tolerance of 1e-15 or 1e-14 in place of 1e-16 ran the setup and hold deck 1.4 or 2.0 times faster but moved constraint results by up to 0.3 ns or 6.2 ns, a truncation error tolerance of 1 in place of 0.15 saved 36 to 43 % of a delay deck with delay and slew errors up to 2 %, against the 5 % that the arcs check allows, and the trapezoidal method in place of Gear used 25 % fewer iterations in a transient but moved setup by up to 29 ps and removal by up to 45 ps at the 2.5 ns data slew.
     - The characterisation step's time in the test command's log, and the characteriser test that keeps committed results and returns starts 20 ps off to them.
   * - C7
     - The four searches of a table point share each transient, and the outcome of one at a fixed gap moves with the gaps of the others.
       Hold with Q rising at typ (0.5 ns data, 0.02 ns clock) failed at 191 ps and 192 ps with the other three searches at their results and passed at both with them one step lower.
       With the 1 ns largest time step, the CLK-Q of setup with D falling at typ (0.02 ns data, 1.5 ns clock) moved by up to 19 ps, 2 % of its settled value, as the gap of the earlier event in the transient moved by a few picoseconds.
       A result confirmed in a shared transient was therefore not kept by the next run, and a pair of shared transients that confirmed every search 2 ps above and below its result did not settle within 40 transients at the point of 0.02 ns data and 1.5 ns clock.
     - medium
     - The searches take a largest time step of 0.2 ns, which cut that CLK-Q spread to 2.4 ps for 8 % more time and moved results by up to 15 ps.
       A search that starts from a committed result runs alone, one event a transient, where the outcome at a gap is the same in every run, so that an unchanged cell keeps its results exactly.
       A transient run alone gave the same waveform, to 16 digits, after different transients in the same ngspice run.
       The first run from a Liberty made with shared transients moved 26 to 30 of its 63 results at each corner and took up to 282 transients a corner, and the next run kept them all.
     - The characteriser test that keeps committed results and returns starts 20 ps off to them, and signoff's rebuilt check on lib/.
   * - C8
     - A nutmeg vector made after a transient and read after the next one is gone, and nutmeg only warns ("is not available or has zero length") and takes the condition that reads it as false.
       The log reader did not stop on that warning, so a deck that read such a vector would have finished with wrong results.
     - medium
     - The log reader fails the deck on that warning.
     - The unit test of the log reader.
   * - C9
     - A constraint depends on the events that ran earlier in its transient, beyond the clean capture and 2.5 ns wait before each event.
       At 2.5 ns data and 0.02 ns clock, hold with D rising was 938 ps in the shared transient of the neighbours' search and 1001 ps alone at fast (753 and 790 ps at typ, 852 and 872 ps at slow), and removal moved by 17 ps to 39 ps.
       Neither path is known to hold the worst state, so a written hold can be below what a reachable state needs.
     - high
     - Not fixed.
       Committed results are kept from transients with one event, which gave the larger hold at that point, and recovery and removal now clear a stored 1 in every event (C11).
       The history that sets the worst constraint is not searched; it belongs with the history work on pin charge and recovery (M3).
     - Not covered yet (milestone 1, the characterisation that a second simulation confirms).
   * - C10
     - The cap counts a transient with one event as it counts one with four.
       A run from committed results that are each 2 ps off took 341 transients at typ, above the cap of 300, and a run from the Liberty of the neighbours' searches with the 1 ns step took 304 at slow.
       After a small change to a cell, ``make liberty`` can therefore fail on the cap, although such a run takes less time than a run from the neighbours' results (5 min 15 s against 8 min 16 s on two cores).
     - medium
     - Not fixed.
       A committed start now moves by as much as the same search at the previous point moved, so that a change that moves a whole table is followed after its first point: the run after recovery and removal were made to clear a stored 1 moved 18 results a corner by up to 27 ps and took 229 to 268 transients, where the same run without that took 283 at typ and 305 at slow.
       ``make liberty STARTS=`` and then ``make liberty`` settled a changed cell within the cap in the runs measured (254 to 262, then 263 to 282 transients a corner).
     - The characteriser's printed count in the test command's log.
   * - C11
     - A removal search that ran alone cleared a stored 0, because nothing captured a 1 before the clear in its transient, while in the shared transient it followed the recovery event.
       At typ (2.5 ns RESET_B, 0.02 ns clock) it passed from -242 ps, and from -269 ps with a stored 1 cleared first.
       Recovery, the first event of its transient, always cleared a stored 0, which the plan rules out because it is 15 ps to 24 ps optimistic.
     - high
     - Each recovery and removal event captures a 1 before it asserts the clear.
     - signoff arcs on the recovery and removal tables.
   * - C12
     - The searches that run alone shared one count of transients at a point, so four results that each moved by 16 ps to 31 ps stopped the run at the limit of 40 although all four had finished.
     - medium
     - Each search that runs alone has the limit of 40 to itself, and the limit applies only to a search that has not finished.
     - Not covered by a test; the count that hit it is in the design review only.
   * - B13
     - The placer inserted diffusion breaks and turned devices greedily from the left, never about the axis.
       With the breaks placed that way in a copy of the placer, 104 of 200 random mirror-symmetric sticks of five columns placed their gates asymmetrically, and the reader's mirror check, which counts stick columns, passed them all.
     - high
     - A device whose mirror column lies left of it is turned as the mirror image of the device there, and every diffusion break is matched by one at the mirrored place.
       The placer checks the placed Metal1 and device widths of every pair and self net against the axis and names the net that fails.
     - Placer unit tests: the 200 random sticks, a break needed on one side only, and a pair of unequal widths.
   * - B14
     - A pair net with terminals on both sides of the axis cannot be routed as a mirror image, because its route and its partner's meet on the axis.
       In rasinel_cml2cmos_1 every internal node is such a net, because each stage has its INP device on one side and its INN device on the other, and TRUE and COMP join through the cross-coupled inverters.
     - medium
     - The placer refuses such a pair net at its line and asks for it to be declared free.
       rasinel_cml2cmos_1 routes INP and INN as its pair.
     - Placer unit test with cross-coupled loads.
   * - B15
     - In the first routed converter a terminal group counted as joined once the tree held a routing node that touched it, although no path ended there.
       signoff lvs found 20 nets in the layout against 16 in the schematic.
     - high
     - A path joins only the group that it ends on, and for a self net also the group that its mirror image ends on.
     - signoff lvs on rasinel_cml2cmos_1 and on the mirror test cells, and the connectivity check of the router's mirror test.
   * - B16
     - The duty of rasinel_cml2cmos_1 after extraction is 44.97 % at slow with a 0.2 V sine at 1.5 GHz, where the schematic gives 50.68 %.
       The wiring on TRUE and COMP (3.83 fF and 3.97 fF) delays the rising edge of Y more than the falling one: with those capacitors set to zero in a copy of the extracted netlist the same run gives 53.38 %.
       Unequal loads on OUTA and OUTB move the duty by about 0.9 points a femtofarad.
     - medium
     - The logic is ordered so that OUTA and OUTB carry equal wiring (5.07 fF and 5.08 fF).
       The shift from TRUE and COMP is not fixed yet; the receiver's sizing in the converter's characterisation is to take it up.
     - The extracted figures on doc/cells/rasinel_cml2cmos_1.rst; row cml2cmos_1_duty stays in signoff/pending.
   * - B17
     - signoff refused the figure of the geometry bench, because a bench command must read $SIGNOFF_NETLIST and the route report is no netlist.
     - medium
     - ``rasinel symmetry --geometry`` takes ``--netlist`` and fails unless each pair net is a net of the cell's subcircuit in the extracted netlist.
     - Unit tests of the netlist check (names in any case, a net only in another subcircuit or a comment, a missing subcircuit, an unreadable file); the bench in signoff run.
   * - B18
     - The layout tool removed every output before reading the stick and wrote each through a fixed name ending in ``.partial``.
       A character device or a symlink given as an output was replaced by a file, a stick named like the temporary name was overwritten, and a stale ``.partial`` symlink to the stick led the GDS into the stick.
     - high
     - An output that exists and is no regular file is refused before the stick is read, and a hard link of the stick is refused as the stick.
       Each output is written to a new file of a unique name made with O_EXCL in the target's folder and renamed into place when all are complete.
       Nothing is removed before the run has succeeded, and the temporary files are removed on an error and on SIGINT, SIGTERM, SIGHUP and SIGXFSZ.
       ``make cases`` removes a case's outputs itself before the run, since a failed run now keeps an older layout.
     - Command-line tests with a device node made by mknod, a FIFO, symlinks, a hard link, a stick named buf.partial, a stale x.gds.partial link and a write over the file size limit.
   * - B19
     - The reader took a repeated cell, ports, pin or supply line, the last one winning, a port listed twice, ports without the supplies and one net as both supplies.
       The LEF of such a stick had PIN A twice, an input turned output, or no power pins.
     - high
     - Each of these fails at the line of the second occurrence, naming the first.
       The axis takes a finite number within the column limit, names are at most 255 characters, and a byte order mark, a folder or another special file is refused by name.
       Every error names the line of the entry at fault, including a pin that is no port and an unknown net in ``order``.
     - Reader unit tests and command-line tests, one case each, that check the line, the message, an empty output folder and the stick's checksum.
   * - B20
     - A GDS string longer than 65,530 bytes wrapped the record length, and KLayout refused the file.
     - medium
     - The reader refuses names over 255 characters, and the writer refuses any record over 65,530 bytes.
     - A writer unit test at 65,530 and one byte over; the command-line tests of names of 255 and 256 characters and of 70,000.
   * - B21
     - A one-column inverter ran to the rip-up limit and the message pointed at ``--ripups``, although its pin bars leave no way across for the output net.
       The 17-column case with 35 pins took the same path.
     - medium
     - Before routing, the router counts the bars that fit side by side on the tracks that can hold them and checks that each pin has a track on which its bar leaves a way across for every net that must cross it.
       Both are necessary conditions, so a stick they pass may still stop at the rip-up limit.
       The message gives the pin count, the columns, the cell's width and what the bars need.
     - Router unit tests: the inverter in one column refused and in two routed, and 17 columns with 29 pins refused and 28 passed to the router.
   * - B22
     - At fast, 14 of 30 mismatch samples missed the first capture after a held D: the window closed before S turned over.
     - high
     - CLKBD falls through stacked NMOS, a 17 % longer window.
     - Row sccerrb_1_first_capture, and tests/first_capture_bench_test.sh.
   * - B23
     - Four statements credited the drawn cells with schematic or partial figures beyond what their extracted netlists give.
     - medium
     - Each statement says where its figure holds and which rows the drawn cells miss.
     - No test. Missed rows stay pending.
