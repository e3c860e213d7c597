rasinel_cmlbias
===============

rasinel_cmlbias sets the tail bias NBIAS of the CML cells. An amplifier drives NBIAS so that a replica half-cell drops a quarter of VDD across its load, so every CML cell whose tail copies the replica's tail and whose load is the same string of unit bars swings by 25 % of VDD at any corner. The hand-written schematic is cells/rasinel_cmlbias/rasinel_cmlbias.spice, and the layout is drawn by ``rasinel`` on the differential template from cells/rasinel_cmlbias/rasinel_cmlbias.stick.

Circuit
-------

The replica half-cell is the load XRLOAD_1, XRLOAD_2 from VDD to REP, the pair device XMR1 to XMR4 with its gate on VDD (the high level of a CML input), and the tail XMT1 to XMT5 on NBIAS. The reference divider puts REF one load XRTOP_1, XRTOP_2 below VDD and three loads XRBOTTOM_1 to XRBOTTOM_6 above VSS, at 0.75 VDD. The amplifier compares REP with REF and drives NBIAS directly. When too little tail current flows, REP rises above REF and the amplifier raises NBIAS.

The amplifier is a single stage: an NMOS input pair XMI1 to XMI16 with a PMOS mirror load XMP1 to XMP4, and its tail XMA1 to XMA4. Its bias comes from its own branch, four resistor units XRBIAS_1 to XRBIAS_4 into the diode XMB1 to XMB4, so the amplifier draws current as soon as VDD is up, whatever NBIAS does. The loop therefore has no state without current. At power-up REP follows VDD, which lies above REF, and the amplifier pulls NBIAS up. The bias branch carries 138 uA at the typical corner, and the amplifier's tail is a stack of four 0.30 um devices, so that the amplifier draws only 2.7 uA.

Each side of the input pair is two parallel stacks of four devices, and each mirror device is a stack of two. A stack of minimum-length devices acts as one longer gate, which raises the amplifier's gain to about 34 dB around the loop and lowers the offset. The pair's 16 devices set the input offset that dominates the swing spread over mismatch.

NBIAS is the loop's dominant pole. A lighter NBIAS load raises the crossover, so the cell carries its own NBIAS capacitance as gate capacitance of 29 minimum-length NMOS devices (0.77 um) to VSS. One gives about 1.45 fF at 0.7 V, about 42 fF in all. They are NMOS because the differential template allows the bias net on NMOS gates only. With the tail gates and the amplifier output the cell alone loads NBIAS with about 55 fF, taken from the ratio of the crossovers at 0 and 300 fF at the typical corner. This keeps the crossover of the unloaded cell at 69 to 214 MHz, below the mirror pole and the REP pole.

Resistors
~~~~~~~~~

Every resistor is a string of one unit bar of the kit's rppd, and every value is set by counts of that unit. The unit is short enough for the resistor band of the layout tool (doc/stick_format.rst), and the load of the CML family is two units in series.

============================ =============================================
Property                     Value
============================ =============================================
Unit bar                     w = 0.5 um, l = 1.5 um, rppd
Unit at typ_1p20V_25C        902 ohm
Unit at slow_1p08V_125C      982 ohm
Unit at fast_1p32V_m40C      828 ohm
Load                         2 units in series, XRLOAD_1 and XRLOAD_2
Divider top                  2 units in series, XRTOP_1 and XRTOP_2
Divider bottom               6 units in series, XRBOTTOM_1 to XRBOTTOM_6
Amplifier bias               4 units in series, XRBIAS_1 to XRBIAS_4
Bars in all                  14
============================ =============================================

The unit's resistance is taken at each corner's temperature, so it lies within 0.5 % of the figures in doc/stick_format.rst. The swing depends only on the divider's count ratio, two units over six, and the tail current follows the sheet resistance: 0.25 VDD over two units. No string runs from VDD to VSS, so the even counts are allowed in the band. The 14 bars take about 10.7 um of cell width.

Devices
~~~~~~~

All devices are sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um and one finger. Parallel devices are separate instances. NMOS bulks are on VSS and PMOS bulks on VDD.

=============== ==== ====== ====== ====================================
Devices         Type W (um) Count  Role
=============== ==== ====== ====== ====================================
XMR1 to XMR4    nmos 0.77   4      replica pair device, gate on VDD
XMT1 to XMT5    nmos 0.77   5      replica tail on NBIAS
XMB1 to XMB4    nmos 0.77   4      amplifier bias diode
XMA1 to XMA4    nmos 0.30   4      amplifier tail, one stack
XMI1 to XMI8    nmos 0.77   8      input on REP, two stacks of four
XMI9 to XMI16   nmos 0.77   8      input on REF, two stacks of four
XMP1, XMP2      pmos 0.77   2      mirror diode, one stack
XMP3, XMP4      pmos 0.77   2      mirror output to NBIAS, one stack
XMC1 to XMC29   nmos 0.77   29     NBIAS capacitance to VSS
=============== ==== ====== ====== ====================================

A CML cell that takes its tail from NBIAS uses the replica's devices: a tail of five 0.77 um devices and a pair device of four per side.

Ports
-----

====== ========= ========================================================
Port   Direction Function
====== ========= ========================================================
NBIAS  output    tail gate bias for the CML cells, on Metal3 track 2
VDD    supply    1.2 V
VSS    ground
====== ========= ========================================================

Schematic results
-----------------

The figures below are schematic-level results at the three corners of the specification. None of them has been taken on an extracted netlist.

============================ ============= =============== ===============
Figure                       typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
============================ ============= =============== ===============
Replica swing (% of VDD)     24.93         24.55           25.38
Tail current (uA)            165.9         135.0           202.3
NBIAS (V)                    0.715         0.722           0.698
Supply current (uA)          473           375             591
Phase margin, 0 fF (deg)     74.5          78.6            71.7
Crossover, 0 fF (MHz)        134           69              214
Phase margin, 300 fF (deg)   88.5          89.5            87.9
Crossover, 300 fF (MHz)      20.8          10.2            34.6
Loop gain at 100 Hz (dB)     34.2          32.4            34.2
============================ ============= =============== ===============

The first four rows come from ``signoff sim signoff/rasinel.toml cmlbias_replica --schematic`` and the loop rows from ``signoff sim signoff/rasinel.toml cmlbias_loop --schematic --at cload=0,3e-13``. The supply current splits at the typical corner into 166 uA in the replica, 166 uA in the divider, 138 uA in the amplifier's bias branch and 2.7 uA in the amplifier.

Over 30 mismatch samples at the typical corner the replica swing lies between 23.39 % and 26.21 % of VDD, with a standard deviation of 0.73 points, from ``signoff sim signoff/rasinel.toml cmlbias_replica --schematic --corner typ_1p20V_25C --samples 30``. The divider alone contributes 0.32 points of that.

Start-up is measured from a supply ramp that starts at 0 V. The error is NBIAS's distance from its operating point at full supply, 200 ns after the ramp ends, in % of that value. The settling time is counted from the start of the ramp to the last moment NBIAS lies more than 1 % from its final value. The table comes from ``signoff sim signoff/rasinel.toml cmlbias_startup --schematic --at ramp=1e-8,1e-6 --at cload=0,3e-13``.

=============== ============= =============== =============== ===============
Ramp, load      Figure        typ_1p20V_25C   slow_1p08V_125C fast_1p32V_m40C
=============== ============= =============== =============== ===============
10 ns, 0 fF     error (%)     0.0000          0.0000          0.0000
10 ns, 0 fF     settled (ns)  16.4            22.9            12.8
10 ns, 300 fF   error (%)     0.0000          0.0029          0.0000
10 ns, 300 fF   settled (ns)  68.7            123.5           39.0
1 us, 0 fF      error (%)     0.0000          0.0000          0.0000
1 us, 0 fF      settled (ns)  906.6           705.6           920.6
1 us, 300 fF    error (%)     0.0000          0.0000          0.0000
1 us, 300 fF    settled (ns)  915.6           936.6           925.6
=============== ============= =============== =============== ===============

Every figure meets its row in signoff/rasinel.limits.toml (cmlbias_swing, cmlbias_swing_mismatch, cmlbias_startup, cmlbias_phase_margin) at schematic level. The slowest start-up, 10 ns into 300 fF at the slow corner, settles 114 ns after the ramp ends, so a little over half of the 200 ns allowance is used.

The split of the supply current and the unit's resistance at each corner come from an operating-point run of the schematic with one unit bar beside it, which is not among the committed benches.

Layout
------

The cell is 44.64 um by 3.78 um, 93 sites, with 63 device columns and the resistor band right of them. From left to right the columns hold the 29 compensation devices, the replica tail and pair device, the input stacks on REP and REF with the mirror above them, and the amplifier's tail stack and bias diode beside the band. The band holds the load, the divider's top and bottom and the amplifier's bias string, in that order.

=================== =====================================================
Property            Value
=================== =====================================================
Size                44.64 x 3.78 um
Area                168.74 um2 inside the boundary, 93 sites
Area (signoff)      198.08 um2, the extent of all layers
Wiring capacitance  34.3 fF
=================== =====================================================

``rasinel`` labels only the ports. Signoff's extraction names the inner nets after the schematic through the LVS match, so the benches reach REP, REF and TAIL on the extracted netlist, but a run under a layout fault would not.

Extracted results
-----------------

The figures below are taken on the netlist that signoff extracts from the layout, with wiring capacitance and no wiring resistance. The swing, tail current, NBIAS and supply current equal the schematic's to the digits shown.

============================ ============= =============== ===============
Figure                       typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
============================ ============= =============== ===============
Replica swing (% of VDD)     24.93         24.55           25.38
Phase margin, 0 fF (deg)     75.3          79.4            72.5
Crossover, 0 fF (MHz)        136           69              217
Phase margin, 300 fF (deg)   88.6          89.6            88.0
Crossover, 300 fF (MHz)      20.8          10.2            34.7
Worst start-up error (%)     0.0000        0.0030          0.0000
Slowest settling (ns)        913.6         935.6           924.6
============================ ============= =============== ===============

Over 30 mismatch samples at the typical corner the swing lies between 23.56 % and 26.16 % of VDD, with a standard deviation of 0.70 points. The rows come from ``signoff sim signoff/rasinel.toml cmlbias_replica``, ``signoff sim signoff/rasinel.toml cmlbias_loop --at cload=0,3e-13`` and ``signoff sim signoff/rasinel.toml cmlbias_startup --at ramp=1e-8,1e-6 --at cload=0,3e-13``, and signoff run signoff/rasinel.toml judges the same rows on the extracted netlist in the test command.

Benches
-------

================================ ===================== ==================================================
Bench                            Parameters            Figures
================================ ===================== ==================================================
benches/cmlbias_replica.sp       none                  swing_pct, reference_pct, tail_ua, nbias_v, supply_ua
benches/cmlbias_loop.sp          cload                 phase_margin_deg, crossover_hz, dc_gain_db, crossings
benches/cmlbias_startup.sp       ramp, cload           settle_error_pct, settle_ns, nbias_final_v
================================ ===================== ==================================================

The replica bench reads the drop across the load XRLOAD_1, XRLOAD_2 as swing_pct. Its tail current is the current of a second five-device tail on NBIAS whose drain is held at the replica's tail node, which is what one CML cell draws.

The loop bench breaks the loop at REP for AC only. It simulates the cell twice with the same operating point, once as it is and once with a 1 F capacitor from REP to ground, each with an AC current into NBIAS and cload on NBIAS. The ratio of the two NBIAS impedances is one plus the loop gain. The margin is taken at every unity crossing between 100 Hz and 100 GHz and the lowest is printed. A loop that never reaches unity, or whose gain has the wrong sign at 100 Hz, ends the run with an error instead of a margin. A second method agreed with it at every corner and load on the schematic as it stood before its PMOS compensation devices became NMOS ones: a copy of the schematic with the input gates of XMI1 to XMI8 cut from REP, closed by a 1 MH inductor and driven through a 1 F capacitor, gave margins 0.00 to 0.52 degrees higher, because REP no longer carries the input gates there.

The loop bench reaches the inner net REP of the cell, and the replica bench REF and TAIL.

tests/cmlbias_bench_test.sh runs the loop, replica and start-up benches through signoff on stand-ins for the cell in tests/cases: a two-pole loop against its hand margin, with and without a load on NBIAS, a divider with an ideal loop against its hand swing, and a first-order start-up against its hand error. A loop that never reaches unity, a loop with positive feedback, a stand-in cut short and a missing stand-in must fail.
