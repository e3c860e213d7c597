Characterisation
================

``rasinel char`` writes the Liberty of the library at each corner from the project's own ngspice runs on the netlists that ``signoff extract`` writes (build/extracted/CELL.spice).
``make liberty`` extracts every cell and runs it over char/rasinel.char, and ``make views`` copies the result into lib/ and writes each Verilog model's specify block from the typical Liberty with scripts/specify_from_liberty.py.

Description
-----------

The description file names the library, its corners, the table axes and the cells.
Times are in ns and capacitances in pF, as in the Liberty.

====================== =========================================================================
Line                   Meaning
====================== =========================================================================
library NAME           the Liberty is NAME_CORNER.lib
corner NAME ...        process (tt, ss, ff), vdd, temp, and res and cap (typ, bcs, wcs)
slews                  input transition of the clear's delay tables, and of a buffer's input
clock_slews            input transition of the clock's delay tables, as many as slews
loads                  output load of every delay and energy table
constraint_slews       transition of the constrained pin (D, or RESET_B for recovery and removal)
clock_constraint_slews transition of the clock in the constraint tables, each one of clock_slews
pulse_slews            transition of the minimum pulse width tables, each one of clock_slews
max_capacitance        of each output
cell NAME KIND         flop or buffer, then its roles
====================== =========================================================================

A flop names its pins clock, data, clear, output and inverted_output.
clear_state gives the levels of CLK and D while the delay decks clear Q (00 unless given), which must be the slowest state.
It may also name inner nets: latch (at Q's level), inverted_latch and precharged (high while the clock rests).
The kept-state hold check watches the latch net, and the leakage runs start these nets on their side.

Runs
----

Each deck is one ngspice run in a folder of its own under build/char/CORNER/CELL, with one thread, and covers one group of arcs.
Its .control block steps through the table points, so that the models load once.
The decks of all corners share one pool of workers, one for each core that the process may use.
The delay decks run first, because the constraint decks take the settled CLK-Q from them.

========================= ================= =====================================================================
Deck                      Transients         Measures
========================= ================= =====================================================================
delay_ROW                 one for each load  CLK-Q of both edges, the clear, slews, capture and idle clock energy
pins                      1                  pin charge, input energy, every net of each state, the clear from each state of CLK and D
cycles                    1                  energy per cycle over 8 cycles at data activity 0, 0.5 and 1
leakage                   none               an operating point of each state
setup_hold                searched           setup and hold with Q changing, then the kept state at each point
recovery_removal          searched           recovery and removal of the clear
pulse                     searched           CLK high, CLK low and RESET_B low
========================= ================= =====================================================================

Delays and slews run with the truncation error tolerance of signoff's arcs check (trtol 0.15).
The searches run with ngspice's default, which is 2.5 times faster and moves a settled CLK-Q by about 1 %, and with a largest time step of 0.2 ns.
With the 1 ns step that the other decks take, the CLK-Q after a 1.5 ns clock edge moved by up to 19 ps with the gap of an earlier event in the same transient, and by 2.4 ps with 0.2 ns, which costs 8 % more time (design review C7).

Definitions
-----------

Delays are taken between 50 % points and slews between 20 % and 80 % of VDD, with straight input ramps.
Setup is the latest data edge, and hold the earliest, at which Q is captured with CLK-Q at most 10 % above its settled value and ends within 10 % of its rail.
Hold is searched with Q changing, and then run once from the state in which Q already holds the captured value.
There Q must stay within 10 % of its rail and the latch net on its side of VDD/2.
Where that run fails, the kept state is searched, and the larger hold is written.
Recovery is defined as setup, with the rising clear in place of the data edge, and removal as the kept state.
Each recovery and removal event first stores a 1, so that the clear always clears a stored 1, whatever ran before it in the transient.
A minimum pulse width is the shortest pulse after which Q is captured as for setup, or cleared, and is never shorter than the pulse's own edges.

A search starts from the results of the neighbouring points, takes a bracket of 16 ps, widens it by doubling on a miss and halves it down to 1 ps.
The searches of one table point share their transients, one event each.
Internal energy is the supply's charge times VDD over the event, less the current at the event's end over the same time and less the rising output load's C V^2.
The clock's idle energy is written on CLK, and each capture's remainder is shared equally by Q and Q_N.
Leakage is an operating point of a copy of the cell for each state, started from the nets of the pin deck's transient in that state.

The plan allows 300 transients for a flip-flop at each corner and 80 for a differential cell.
``rasinel char DESCRIPTION --plan`` prints the planned count of a run without committed results and fails above the cap, and a run that takes more transients fails.

Committed results
-----------------

``make liberty`` runs the characteriser with ``--starts lib``, and each constraint and pulse search of a flop then starts from its own point's value in the committed Liberty.
A table is taken only where the Liberty holds the cell and the table's template has the description's axes.
A Liberty that cannot be read stops the run, and so does an output folder that is the folder of the starts.

A search with a committed start runs alone, one event in each transient, with its bracket 1 ps below the start.
The start moves by as much as the same search at the previous point moved from its own committed result, because a change to the cell moves whole tables.
Where the flip-flop passes at the start and fails 1 ps below it, the value is kept in two transients.
Otherwise the bracket widens and halves as in any search.
The search runs alone because in a shared transient its outcome at a gap moves with the gaps of the other events, by several picoseconds where the push-out of CLK-Q is flat (design review C7).
A result found in shared transients is therefore not reproduced by a later run, while the outcome of a transient with one event is the same in every run.
An unchanged cell keeps every result, in 155 or 156 transients a corner.
Where the outcome is not monotonic in the gap, a search that walks alone can stop at another boundary from another start: setup with D falling at typ (2.5 ns data, 1.5 ns clock) passes at 36 ps, fails at 37 ps and passes at 38 ps.

A cell without committed results is characterised from the neighbours' results (``make liberty STARTS=``), because a search that walks alone from far away takes more transients than the shared searches.
The next run from those results moves some of them, by up to 63 ps where the hold depends on the events that ran before it in the shared transient (design review C9), and the one after keeps them all.
For each corner the characteriser prints how many searches started from the committed Liberty and how many of them moved, and the Liberty is ready to commit when none moved.
The committed hold is the larger of the two states, so where the kept state sets it, the search with Q changing starts above its own result and moves in every run; the holds of rasinel_sccerrb_1 are equal in both states at every point.
A run in which most results move can exceed the cap of 300 transients (design review C10).
The run after recovery and removal were made to clear a stored 1 moved 18 results at each corner by up to 27 ps and took 229 to 268 transients a corner.

========================================== ============ ==================== ====================
Run (rasinel_sccerrb_1, two pinned cores)  Transients   Results moved        Time
========================================== ============ ==================== ====================
from the neighbours' results               254 to 262                        8 min 16 s
from a Liberty of such a run               263 to 282   26 to 30 of 63       5 min 15 s
from a Liberty that the run above wrote    156          none                 2 min 58 s
========================================== ============ ==================== ====================

Each time is one run of ``rasinel char char/rasinel.char --jobs 2`` under ``taskset -c 0,1``, with other jobs on the machine's other cores.

Limits of the cell
------------------

rasinel_sccerrb_1 cannot capture a 0 when its clock edge is slower than about 2 ns (20 % to 80 %): at 2.2 ns the evaluation window closes before S is pulled down, at the typical and fast corners.
Its clock tables therefore stop at 1.5 ns, and CLK has a max_transition of 1.5 ns.
D and RESET_B have tables up to 2.5 ns.
