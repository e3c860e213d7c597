rasinel_sccerrb_1
=================

rasinel_sccerrb_1 is a rising-edge D flip-flop with an active-low asynchronous reset, built as the single-ended conditional-capture energy-recovery flip-flop (SCCER) of Energy Recovery Flip-Flops and Resonant Clocking of SCCER Flip-Flop in H-Tree Clock Network, section III.4. It is a row cell and a drop-in for sg13g2_dfrbp_1. The schematic has 31 sg13_lv devices, every one with L = 0.13 um.

Circuit
-------

The clock enters two places. It drives the bottom transistor of the evaluation stack directly, and a chain of three inverters makes the delayed inverted clock CLKBD for the transistor above it. The stack conducts only while CLK and CLKBD are both high, which is a short window after each rising CLK edge. Its length is set by the chain delay (about 200 ps at the typical corner, 235 ps after extraction). The first and third inverters pull down through stacked NMOS pairs and the second has a minimum PMOS, so the rising CLK edge reaches CLKBD late. The window must be long enough for X to fall and for the latch to turn over, so the chain is sized for delay.

Node X has a weak pull-up of two series PMOS with their gates on VSS. Below it sits the set stack X, SB, D, CLKBD, CLK. The transistor driven by SB (logically Q_N) is placed above the data transistor, as the paper does, because D rising with Q low then shares X's charge with fewer discharged nodes. The clear path takes S to the shared node n2 through a transistor driven by DB, the inverted D.

S holds the true state. It is the output of an AOI21, S = NOT(R + SB * X), where R is RESET_B inverted. Its pull-up is P(R) in series with P(X) and a weak P(SB) in parallel, and its pull-down is N(R) in parallel with the series pair N(SB), N(X). With X high, S and SB = NOT(S) form a static latch.

* Capture of 1 (D = 1, Q = 0): X is discharged in the window, P(X) lifts S, SB falls and turns off the conditional transistor, and X recovers through its pull-up while P(SB) holds S.
* Capture of 0 (D = 1 to 0, Q = 1): the clear path pulls S low in the window against the weak P(SB). SB rises and N(SB), N(X) hold S low.
* D equal to Q: with Q = 1 the conditional transistor is off and X stays high. With Q = 0 the clear path discharges a node that is already low. Neither X nor S switches (conditional capture).

Q is an inverter on SB and Q_N an inverter on S, so the outputs load neither latch node directly.

RESET_B low raises R, which turns off P(R) and turns on N(R). S goes low at once whatever the clock does, and it stays low while RESET_B is low because the only pull-up path of S passes through P(R). A window during reset can still discharge X when D = 1, which costs energy but does not change Q.

Ports
-----

======== ========= ==============================================
Port     Direction Function
======== ========= ==============================================
D        input     data, sampled on the rising CLK edge
CLK      input     clock
RESET_B  input     asynchronous clear, active low (Q = 0, Q_N = 1)
Q        output    true output
Q_N      output    inverted output
VDD      supply    1.2 V
VSS      ground
======== ========= ==============================================

Devices
-------

All devices have L = 0.13 um, one finger. NMOS bulks are on VSS and PMOS bulks on VDD.

====== ==== ====== ===================== ============================================
Name   Type W (um) Drain, gate, source   Role
====== ==== ====== ===================== ============================================
XMN1   nmos 0.30   CLKB1, CLK, n5        clock inverter 1, upper of a series pair
XMN2   nmos 0.30   n5, CLK, VSS          clock inverter 1, lower of a series pair
XMP1   pmos 1.12   CLKB1, CLK, VDD       clock inverter 1
XMN3   nmos 0.74   CLKB2, CLKB1, VSS     clock inverter 2
XMP2   pmos 0.30   CLKB2, CLKB1, VDD     clock inverter 2, slow rise for delay
XMN4   nmos 0.42   CLKBD, CLKB2, n6      clock inverter 3, upper of a series pair
XMN18  nmos 0.42   n6, CLKB2, VSS        clock inverter 3, lower of a series pair
XMP3   pmos 1.12   CLKBD, CLKB2, VDD     clock inverter 3
XMN5   nmos 0.30   DB, D, VSS            data inverter
XMP4   pmos 0.42   DB, D, VDD            data inverter
XMN6   nmos 0.30   R, RESET_B, VSS       reset inverter
XMP5   pmos 0.84   R, RESET_B, VDD       reset inverter, drives 1.54 um of gate
XMP6   pmos 0.30   X, VSS, p2            weak pull-up of X, upper
XMP7   pmos 0.30   p2, VSS, VDD          weak pull-up of X, lower
XMN7   nmos 0.74   X, SB, n3             conditional capture transistor
XMN8   nmos 0.74   n3, D, n2             data transistor
XMN9   nmos 0.74   n2, CLKBD, n1         window, delayed clock
XMN10  nmos 0.74   n1, CLK, VSS          window, clock
XMN11  nmos 0.74   S, DB, n2             clear path
XMP8   pmos 1.12   p1, R, VDD            AOI21 pull-up, reset
XMP9   pmos 0.30   S, SB, p1             AOI21 pull-up, weak latch feedback
XMP10  pmos 1.12   S, X, p1              AOI21 pull-up, set
XMN12  nmos 0.42   S, R, VSS             AOI21 pull-down, reset
XMN13  nmos 0.42   S, SB, n4             AOI21 pull-down, latch feedback
XMN14  nmos 0.42   n4, X, VSS            AOI21 pull-down, latch feedback
XMN15  nmos 0.74   SB, S, VSS            latch inverter
XMP11  pmos 0.60   SB, S, VDD            latch inverter
XMN16  nmos 0.74   Q, SB, VSS            Q buffer
XMP12  pmos 1.12   Q, SB, VDD            Q buffer
XMN17  nmos 0.42   Q_N, S, VSS           Q_N buffer
XMP13  pmos 0.84   Q_N, S, VDD           Q_N buffer
====== ==== ====== ===================== ============================================

The CLK pin sees 2.46 um of gate (XMN1, XMN2, XMP1, XMN10), against 1.86 um in sg13g2_dfrbp_1. The larger XMP1 lengthens the window by about 5 % and was kept for margin.

Layout
------

The layout is generated by ``rasinel`` from cells/rasinel_sccerrb_1/rasinel_sccerrb_1.stick (``make layouts``). It has 25 columns on the 0.51 um contacted pitch, seven of them diffusion breaks, and fills 28 sites. The reset inverter stands beside the AOI21 that it drives rather than beside the data inverter. That costs one diffusion break and shortens R, which otherwise crossed DB and n2 and left the router without a solution in a two-cell stick.

============================================ ================= ==================
Figure                                       rasinel_sccerrb_1 sg13g2_dfrbp_1
============================================ ================= ==================
width (um)                                   13.44             13.92
sites                                        28                29
area (um2)                                   50.80             52.62
transistors                                  31                34
Metal2 area (um2)                            6.36              0
block Metal2 tracks free, worst offset       3 of 32           33 of 33
LEF RECT lines                               215               87
============================================ ================= ==================

The kit cell's figures are those of its LEF. The Metal2 figures are the route report's, as ``make layouts`` writes it, and the test command compares them with KLayout's reading of the GDS. signoff's drc, abutment, lvs, pex, lef and original checks pass on this layout in the test command (``make check``).

Every signal pin has an access region of 0.80 x 0.21 um on which a block's Via1 lands at each of the seven Metal2 track offsets:

======== ================ ========
Pin      x (um)           y (um)
======== ================ ========
D        3.68 to 4.48     2.37
CLK      2.66 to 3.46     2.37
RESET_B  9.545 to 10.345  1.47
Q        11.84 to 12.64   1.05
Q_N      10.82 to 11.62   2.37
======== ================ ========

``make pin-access`` places the cell at the seven offsets in eight rows of an ORFS block, in the four orientations of its rows (112 placements), and runs OpenROAD's pin access. The kit's cell is the test's control, in two rows (28 placements).

======== =========================== ===========================
Pin      rasinel_sccerrb_1, fewest   sg13g2_dfrbp_1, fewest
         and total access points     and total access points
======== =========================== ===========================
D        3, 460                      3, 84
CLK      3, 424                      3, 284
RESET_B  3, 552                      5, 192
Q        3, 492                      3, 100
Q_N      3, 512                      3, 140
======== =========================== ===========================

Metal2 remains where a net joins its PMOS and NMOS straps away from a diffusion break, because the gate contact pads leave no Metal1 path across the band between the rows. Each such vertical jumper closes about two block tracks, which is why few tracks pass the cell free (design review B4).

Simulated results
-----------------

The function bench benches/sccerrb_1_function.sp drives the cell with a 2 ns square clock with 50 ps edges, 30 fF on Q and on Q_N, and the kit's corner models. It runs under ``signoff run signoff/rasinel.toml`` as the [[bench]] sccerrb_1_function, on the netlist that ``signoff extract`` writes, at the three corners, and the rows below are judged there. Times are between the 50 % crossings. The schematic figures were produced by ``signoff sim signoff/rasinel.toml sccerrb_1_function --schematic``, and the extracted ones by the same command without ``--schematic``.

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Row
     - Limit
     - Meaning
   * - sccerrb_1_capture
     - 0
     - wrong captures in 14 edges
   * - sccerrb_1_reset
     - 0
     - Q above 10 % or Q_N below 90 % of VDD 0.7 ns after RESET_B falls, with CLK low and with CLK high
   * - sccerrb_1_x_idle
     - 10 %
     - drop of X on an edge where D equals Q
   * - sccerrb_1_s_idle
     - 10 %
     - excursion of S on an edge where D equals Q
   * - sccerrb_1_x_d_rise
     - 40 %
     - charge sharing onto X when D rises with Q low and CLK low
   * - sccerrb_1_x_set
     - 50 %
     - lowest X on a capture of 1, which must switch the latch
   * - sccerrb_1_window_fast
     - 110 ps
     - the evaluation window at the fast corner, which must outlast the evaluation
   * - sccerrb_1_window_reference
     - 0.9 to 1.1
     - the window over the sum of the three clock inverter delays of a second copy of the cell
   * - sccerrb_1_s_idle_reference
     - 0.8 to 1.25
     - the S excursion over that of the second copy at its first idle edge after a capture of 1

The last two rows compare the figures that no signoff check simulates again with a second measurement in the same run. The second copy of the cell captures a 1 at another edge after another history, and its window is taken as three stage delays instead of one span.

================================ ============= =============== ===============
Schematic                        typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
================================ ============= =============== ===============
wrong captures (14 edges)        0             0               0
reset errors                     0             0               0
CLK to Q rise (ps)               342           538             233
CLK to Q fall (ps)               291           469             203
CLK to Q_N rise (ps)             278           443             195
CLK to Q_N fall (ps)             364           586             250
RESET_B to Q fall (ps)           248           393             167
RESET_B to Q_N rise (ps)         225           351             150
evaluation window (ps)           203           327             137
window over reference            1.027         1.031           1.020
X drop, D equal to Q (%)         0.24          0.23            0.25
S excursion, D equal to Q (%)    1.56          1.80            1.39
S excursion over reference       1.079         1.078           1.066
X drop, D rising, Q low (%)      31.0          29.7            30.0
lowest X, capture of 1 (%)       11.3          10.6            16.4
================================ ============= =============== ===============

================================ ============= =============== ===============
Extracted                        typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
================================ ============= =============== ===============
wrong captures (14 edges)        0             0               0
reset errors                     0             0               0
CLK to Q rise (ps)               397           636             268
CLK to Q fall (ps)               338           551             233
CLK to Q_N rise (ps)             299           482             210
CLK to Q_N fall (ps)             407           663             278
RESET_B to Q fall (ps)           285           456             188
RESET_B to Q_N rise (ps)         236           372             156
evaluation window (ps)           235           387             155
window over reference            1.015         1.017           1.012
X drop, D equal to Q (%)         0.61          0.53            0.70
S excursion, D equal to Q (%)    1.24          1.48            1.08
S excursion over reference       1.081         1.098           1.069
X drop, D rising, Q low (%)      26.1          24.5            26.4
lowest X, capture of 1 (%)       15.2          14.3            20.6
================================ ============= =============== ===============

Percentages are of VDD.

First capture after a held D
----------------------------

The evaluation takes longest on the first capture after D has been held for nanoseconds, because X, n3 and n2 are then all charged, and with light output loads. The bench benches/sccerrb_1_first_capture.sp drives four copies of the cell with a straight clock ramp of 20 ps (20 % to 80 %) and releases RESET_B at 0.3 ns with CLK low.

============ ============================ =========================================================
Capture      Loads                        Stimulus and check
============ ============================ =========================================================
of 1         1 fF on Q and Q_N            D high from the start, first rising edge at 5 ns, Q above 90 % and Q_N below 10 % of VDD 1.4 ns later
of 1         5 fF on Q, Q_N open          as above, Q only
of 0         1 fF on Q and Q_N            edge at 2 ns stores a 1, D falls at 2.8 ns, next edge at 8 ns, Q below 10 % and Q_N above 90 % of VDD 1.4 ns later
of 0         5 fF on Q, Q_N open          as above, Q only
============ ============================ =========================================================

The 5 fF load with Q_N open is how rasinel_block connects most of its registers. Row sccerrb_1_first_capture counts wrong captures over 30 mismatch samples at each corner on the extracted netlist and allows none. ``signoff run signoff/rasinel.toml`` finds none. Over 200 samples at each corner, from ``signoff sim signoff/rasinel.toml sccerrb_1_first_capture --samples 200``, none of the 2,400 captures is wrong. tests/first_capture_bench_test.sh runs the bench on stand-ins whose outputs are late, weak or stuck, each just past a limit of the check and just inside it.

Sine capture
------------

The cell is stated to capture correctly under a 0 to VDD sinusoidal clock at 500 MHz. The bench benches/sccerrb_1_sine.sp (written by ``python3 benches/make_sccerrb_1_sine.py``) clocks 64 cycles of a pseudo-random D from a 7-bit LFSR with a fixed seed, 30 fF on Q and on Q_N. D for each edge moves at the crest after the edge before it, which leaves a quarter period of hold and three quarters of setup. Q and Q_N are sampled at the next rising crossing. The counts below are wrong captures on the extracted netlist, from ``signoff sim signoff/rasinel.toml sccerrb_1_sine --corner CORNER --at freq=5e8,1e9``.

============ ============= ===============
Clock        typ_1p20V_25C slow_1p08V_125C
============ ============= ===============
500 MHz      0             0
1 GHz        0             12
============ ============= ===============

At 1 GHz the quarter period of hold, 250 ps, is shorter than the 387 ps window of the slow corner, so a new D can still be captured at the edge before it. The 1 GHz row of the specification is a stretch row.

Characterisation
----------------

The Liberty views in lib/ come from ``make liberty`` (doc/characterisation.rst) on the extracted netlist, and signoff's logic, liberty and arcs checks pass on them at the three corners.
CLK has a max_transition of 1.5 ns, the slowest clock edge of its tables. With a much slower clock edge a capture of 0 fails, because the window closes before CLK is high on the evaluation transistor (design review C1).
The tables below set the cell beside sg13g2_dfrbp_1, whose extracted netlist went through the same benches (``make datasheet``).
Hold is the larger of the searches with Q changing and with Q kept. Energy per cycle is the supplies' energy plus the energy that the CLK and D drivers deliver, with 1 fF on each output and a 2 ns cycle. At the slow corner with data activity 1 the figure is slightly understated, because the last capture still draws current at the end of the window and that current is subtracted as leakage.

.. include:: rasinel_sccerrb_1_datasheet.rst

Limits of this version
----------------------

Capture depends on the window outlasting the evaluation, which row sccerrb_1_first_capture checks over mismatch at its slowest. The window cannot grow much further, because a sinusoidal clock leaves a quarter period of hold. At the typical corner the sine bench captures without error at 1.05 GHz and makes 8 errors at 1.1 GHz (``signoff sim signoff/rasinel.toml sccerrb_1_sine --corner typ_1p20V_25C --at freq=1.05e9,1.1e9``).

The last clock inverter pulls CLKBD down through two stacked 0.42 um NMOS, because the window length mattered more than the sharpness of its end. The CLKBD fall time has not been measured.
