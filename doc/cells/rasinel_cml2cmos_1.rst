rasinel_cml2cmos_1
==================

rasinel_cml2cmos_1 takes a CML pair INP, INN into a CMOS output Y rated for 30 fF. Its tail current comes from NBIAS of rasinel_cmlbias. The cell is drawn on the differential template from cells/rasinel_cml2cmos_1/rasinel_cml2cmos_1.stick, with INP and INN routed as mirror images. The hand-written schematic is cells/rasinel_cml2cmos_1/rasinel_cml2cmos_1.spice and the Verilog model cells/rasinel_cml2cmos_1/rasinel_cml2cmos_1.v. The cell has no Liberty yet.

Circuit
-------

Two mirror-load stages take the input pair with their inputs swapped. In stage A, INP drives the output side of the pair, so OUTA falls when INP rises. Stage B is its mirror image with INN on the output side, so OUTB is the complement of OUTA. A first inverter on each stage output gives TRUE and COMP, and a weak cross-coupled pair of inverters joins TRUE and COMP. The driver on TRUE feeds the output stage, and a dummy driver of the same size loads COMP so that both sides carry the same load.

A single mirror-load stage feeding an inverter misses the duty cycle because its balanced level and the inverter's trip point move apart over the corners. In an operating-point run of the schematic, which is not among the committed benches, the balanced level of OUTA is 0.50 V at slow, 0.61 V at typ and 0.75 V at fast. Because OUTB sits at the same level and moves the opposite way, a level above the trip point makes TRUE early on one edge and COMP late on the same edge. The cross-coupled pair then turns over near the crossing of OUTA and OUTB rather than at either trip point, so the level error cancels to first order.

The output stage is larger than that of sg13g2_buf_2. Its driver has buf_2's first stage (0.64 um NMOS, 1.00 um PMOS). Its output has buf_2's NMOS width (1.48 um) and half as much PMOS again (3.36 um against 2.24 um), which brings the rising and falling delays into 30 fF together.

Devices
~~~~~~~

All devices are sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um and one finger. Parallel devices are separate instances. NMOS bulks are on VSS and PMOS bulks on VDD. The cell has no resistors.

================ ==== ====== ===== ==============================================
Devices          Type W (um) Count Role
================ ==== ====== ===== ==============================================
XMI1 to XMI4     nmos 0.77   4     stage A pair, INP, drain OUTA
XMI5 to XMI8     nmos 0.77   4     stage A pair, INN, drain MIRA
XMP1 to XMP4     pmos 1.12   4     stage A mirror diode on MIRA
XMP5 to XMP8     pmos 1.12   4     stage A mirror output to OUTA
XMT1 to XMT3     nmos 0.77   3     stage A tail on NBIAS
XMI9 to XMI12    nmos 0.77   4     stage B pair, INN, drain OUTB
XMI13 to XMI16   nmos 0.77   4     stage B pair, INP, drain MIRB
XMP9 to XMP12    pmos 1.12   4     stage B mirror diode on MIRB
XMP13 to XMP16   pmos 1.12   4     stage B mirror output to OUTB
XMT4 to XMT6     nmos 0.77   3     stage B tail on NBIAS
XMF1, XMF2       both 0.40,  2     first inverter, OUTA to TRUE
                      1.00
XMF3, XMF4       both 0.40,  2     first inverter, OUTB to COMP
                      1.00
XMC1 to XMC4     both 0.30   4     cross-coupled inverters on TRUE and COMP
XMD1, XMD2       both 0.64,  2     driver, TRUE to DRIVE
                      1.00
XMD3, XMD4       both 0.64,  2     dummy driver on COMP
                      1.00
XMO1, XMO2       nmos 0.74   2     output pull-down
XMO3 to XMO5     pmos 1.12   3     output pull-up
================ ==== ====== ===== ==============================================

Each tail is three of the five devices of the replica tail in rasinel_cmlbias, so each stage draws three fifths of the replica's tail current. The pair device of four 0.77 um devices per side is the replica's. Every device lies within the widths of the differential template, and NBIAS reaches NMOS gates only.

Ports
-----

====== ========= =========================================================
Port   Direction Function
====== ========= =========================================================
INP    input     CML true input
INN    input     CML complement input
Y      output    CMOS output, in phase with INP, rated for 30 fF
NBIAS  input     tail bias from rasinel_cmlbias
VDD    supply    1.2 V
VSS    ground
====== ========= =========================================================

Layout
------

The cell is 21.60 um by 3.78 um (45 sites, 81.65 um2), against 2.40 um by 3.78 um (9.07 um2) for sg13g2_buf_2. The stick places the INP side of both stages left of the axis and the INN side right of it, so that INP and INN each lie on one side and are routed as a pair. Stage A, whose output side is driven by INP, lies next to the axis, with its tail devices on the axis. Stage B lies outside it, with its tail devices at the left end. The first inverters, the cross-coupled inverters, the driver, its dummy and the output stage follow at the right end, the TRUE side first.

================ ============ ====================================================
Net              Class        Reason
================ ============ ====================================================
INP, INN         pair         each drives the gates of one side of both stages
OUTA, OUTB       free         each stage spans the axis
MIRA, MIRB       free         each stage spans the axis
TAILA, TAILB     free         each stage spans the axis
TRUE, COMP       free         the cross-coupled inverters join both
DRIVE, DUMMY, Y  free         single-ended
================ ============ ====================================================

The router places 41 columns, diffusion breaks included, and draws 15.96 um2 of Metal2. ``rasinel symmetry --geometry`` finds no difference between INP and its mirror image INN. Their extracted capacitances are not equal, so row cml2cmos_1_pair_capacitance is missed.

The receiver's duty depends on the wiring of its stage outputs and of TRUE and COMP. In schematic runs of the rate bench at slow with a 0.2 V sine, with capacitors added to a copy of the schematic, 4.5 fF on OUTA alone moved the duty by +3.9 points, 4 fF on TRUE alone by -5.7 points and 1.5 fF on both TRUE and COMP by -2.4 points, while 2 fF on both OUTA and OUTB, 3.3 fF on TAILB and 2 fF on MIRB each moved it by less than 0.3 points. The order of the logic at the right end is chosen so that OUTA, which comes from stage A next to the axis, and OUTB, which comes from stage B at the outer right, run equal lengths to their inverters. The netlist of ``signoff extract`` gives OUTA and OUTB 5.07 fF and 5.08 fF of wiring capacitance, and TRUE and COMP 3.83 fF and 3.97 fF.

OUTA and OUTB come from opposite sides of the axis, because each lies on the side of the input that drives it. Stages placed so that OUTA and OUTB are mirror images next to the axis leave TAILA, TAILB, MIRA and MIRB to cross the logic between them, and with the logic at the ends TRUE and COMP cross the whole cell. Of more than thirty other arrangements routed with the tool while the cell was drawn, two finished within 200 rip-ups a net, and both did worse at slow with a 0.2 V sine after extraction:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Arrangement
     - OUTA, OUTB (fF)
     - TRUE, COMP (fF)
     - Duty at slow, 0.2 V sine
   * - drawn
     - 5.07, 5.08
     - 3.83, 3.97
     - 44.97 %
   * - logic at the right end in the reverse order, COMP side first
     - 6.83, 2.27
     - 3.68, 3.52
     - 56.92 %
   * - OUTA, OUTB, MIRA, MIRB, TAILA and TAILB as pairs, INP and INN free, logic at both ends
     - 2.30, 2.31
     - 5.17, 5.05
     - 39.52 %

With the stage outputs balanced, the drawn cell keeps the shift that equal loads on TRUE and COMP give. With the wiring capacitors of TRUE and COMP set to zero in a copy of the extracted netlist, the run at slow with a 0.2 V sine gives 53.38 % instead of 44.97 %. The receiver's sizing, which the converter's characterisation takes up, must bring its duty back within limits with these loads.

Verification
------------

signoff/rasinel.toml checks the cell for drc, lvs, pex, lef, original, rebuilt and logic. For logic the pair swings between VDD - 0.2 V and VDD as a legal pair (``legal = "INP ^ INN"``), and NBIAS comes from an instance of rasinel_cmlbias in the fixture. The bench cml2cmos_1_geometry runs ``rasinel symmetry --geometry`` for row cml2cmos_1_pair_geometry (doc/symmetry_check.rst), and the fault router_no_mirror must fail that row.

Schematic results
-----------------

The input swings by vswing on each line, with its high level at VDD. A square has edges of a tenth of the period. The bench takes NBIAS from an instance of rasinel_cmlbias and loads Y with 30 fF. It measures over eight periods after four periods of settling. The levels are each period's extremes, the worst over the eight. The output stage kicks Y past both rails at every corner, so at 1.5 GHz the low level reads -2.6 % to -2.0 % and the high level 102.5 % to 103.1 % of VDD for every input below. A row with a lone maximum takes a negative figure for a sign error, so the bench's entry lists y_low_pct as printed. The delays run from the crossing of INP and INN to Y at half supply.

The rate bench is not yet an entry of signoff/rasinel.toml, because one run of its rows at schematic level, mismatch and the 2.5 GHz row included, took about 25 minutes on one core. The figures on this page come from a copy of it with these entries added:

.. code-block:: toml

    [[bench]]
    name = "cml2cmos_1_rate"
    deck = "benches/cml2cmos_1_rate.sp"
    as_printed = ["y_low_pct"]

The table comes from ``signoff sim CONFIG cml2cmos_1_rate --schematic --samples 0 --at vswing=0.2,0.4 --at sine=0,1``, with CONFIG that copy, which runs the rows cml2cmos_1_low, cml2cmos_1_high and cml2cmos_1_duty at 1.5 GHz.

=============== ========================= ============= =============== ===============
Input           Figure                    typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
=============== ========================= ============= =============== ===============
0.2 V sine      low, high (% of VDD)      0, 100        0, 100          0, 100
0.2 V sine      duty (%)                  48.84         50.68           47.95
0.2 V sine      delay rise, fall (ps)     312, 304      425, 430        242, 228
0.4 V sine      low, high (% of VDD)      0, 100        0, 100          0, 100
0.4 V sine      duty (%)                  50.25         52.95           49.11
0.4 V sine      delay rise, fall (ps)     269, 270      364, 384        207, 201
0.2 V square    low, high (% of VDD)      0, 100        0, 100          0, 100
0.2 V square    duty (%)                  48.46         50.57           47.70
0.2 V square    delay rise, fall (ps)     283, 273      395, 399        213, 197
0.4 V square    low, high (% of VDD)      0, 100        0, 100          0, 100
0.4 V square    duty (%)                  49.59         52.30           48.65
0.4 V square    delay rise, fall (ps)     253, 250      349, 365        190, 181
=============== ========================= ============= =============== ===============

The 100 MHz sine is not a row of the specification. Its figures come from ``signoff sim CONFIG cml2cmos_1_rate --schematic --samples 0 --at freq=1e8 --at sine=1 --at vswing=0.2,0.4``. The low level reads -2.1 % to -1.3 % and the high level 101.6 % to 102.7 % of VDD.

=============== ========================= ============= =============== ===============
Input           Figure                    typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
=============== ========================= ============= =============== ===============
0.2 V sine      duty (%)                  49.94         50.22           49.72
0.2 V sine      delay rise, fall (ps)     687, 681      886, 908        544, 517
0.4 V sine      duty (%)                  50.08         50.36           49.91
0.4 V sine      delay rise, fall (ps)     473, 481      611, 646        383, 373
=============== ========================= ============= =============== ===============

Extracted results
~~~~~~~~~~~~~~~~~

The same bench on the netlist of ``signoff extract``, from a copy of signoff/rasinel.toml with the bench entry above and ``signoff sim CONFIG cml2cmos_1_rate --samples 0 --at vswing=0.2,0.4 --at sine=0,1 --at freq=1.5e9``, gives these figures at 1.5 GHz. The low level reads -1.82 % to -1.41 % and the high level 100.56 % to 102.05 % of VDD for every input. The duty at slow with a 0.2 V sine is 0.03 points under 45 %, so row cml2cmos_1_duty is missed after extraction.

=============== ========================= ============= =============== ===============
Input           Figure                    typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
=============== ========================= ============= =============== ===============
0.2 V sine      duty (%)                  46.68         44.97           46.69
0.2 V sine      delay rise, fall (ps)     372, 349      523, 491        280, 258
0.4 V sine      duty (%)                  49.74         52.71           48.53
0.4 V sine      delay rise, fall (ps)     310, 308      424, 443        236, 226
0.2 V square    duty (%)                  46.95         47.49           46.44
0.2 V square    delay rise, fall (ps)     340, 320      478, 462        251, 227
0.4 V square    duty (%)                  49.35         52.72           48.20
0.4 V square    delay rise, fall (ps)     294, 290      408, 427        219, 207
=============== ========================= ============= =============== ===============

With a 100 MHz sine (``--at freq=1e8 --at sine=1 --at vswing=0.2,0.4``) the duty lies between 49.60 % and 50.36 % at every corner.

Mismatch
~~~~~~~~

Over 30 mismatch samples at the typical corner with a 0.2 V sine at 1.5 GHz, the duty lies between 44.33 % and 51.41 %, with a mean of 48.68 % and a standard deviation of 1.50 points. Sample 22 is outside the 45 % to 55 % of row cml2cmos_1_duty_mismatch, so that row is missed at schematic level. The mean sits 1.3 points below 50 %, as the nominal 48.84 % does, and the spread takes the remaining margin. The samples come from the same command as the first table without ``--samples 0``.
After extraction the row is missed as well, by a wider margin than at schematic level.

Stretch
~~~~~~~

At 2.5 GHz (row cml2cmos_1_high_2g5) the schematic gives a high level of 101.3 % to 102.7 % of VDD at typ and fast for every input. At slow it is 94.11 % with a 0.4 V square and 91.19 % with a 0.4 V sine, and with a 0.2 V input Y does not switch through half supply eight times, so the bench stops without a figure. After extraction the row is missed at typ with a 0.2 V input.

Benches
-------

================================ ===================== ====================================================
Bench                            Parameters            Figures
================================ ===================== ====================================================
benches/cml2cmos_1_rate.sp       vswing, sine, freq    y_low_pct, y_high_pct, duty_pct, delay_rise_ps,
                                                       delay_fall_ps
================================ ===================== ====================================================

The defaults are a 0.2 V sine at 1.5 GHz. The duty is the high time of eight periods of Y over their length. A run stops with an error instead of figures when Y does not rise nine times, does not fall after a rise, rises twice without falling, or takes other than eight input periods for eight of its own. The delays are read within one period, which holds for the schematic at every corner and frequency above.

tests/cml2cmos_bench_test.sh runs the bench through signoff on stand-ins in tests/cases at the typical corner. An ideal comparator with an offset of 61.80 mV, whose output swings from 4 % to 93 % of VDD, must give 40 % duty with a 0.2 V sine at 1.5 GHz and at 100 MHz, 48.45 % with a 0.4 V square, its two levels, and a rising delay of a twentieth of the period. An output that never switches and one that toggles twice in each period must fail.
