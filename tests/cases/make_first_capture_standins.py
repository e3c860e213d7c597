"""Writes the stand-ins of rasinel_sccerrb_1 for tests/first_capture_bench_test.sh."""

import os

here = os.path.dirname(os.path.abspath(__file__))
made = "* made by python3 tests/cases/make_first_capture_standins.py"

# an edge-triggered master and slave with a clear; HIGH and LOW are output levels as shares of VDD
flip_flop = """.subckt rasinel_sccerrb_1 D CLK RESET_B Q Q_N VDD VSS
bclockn clockn VSS v = v(VDD) - v(CLK)
bresetn resetn VSS v = v(VDD) - v(RESET_B)
smaster D master clockn VSS switch
cmaster master VSS 10f
bhold held VSS v = v(master)
sslave held slave CLK VSS switch
cslave slave VSS 10f
sclear slave VSS resetn VSS switch
btrue qin VSS v = HIGH * v(slave) + LOW * (v(VDD) - v(slave))
bcomplement qnin VSS v = HIGH * (v(VDD) - v(slave)) + LOW * v(slave)
tq qin VSS qout VSS z0=100 td=DELAY
rq qout VSS 100
tqn qnin VSS qnout VSS z0=100 td=DELAY
rqn qnout VSS 100
bq Q VSS v = v(qout)
bqn Q_N VSS v = v(qnout)
.model switch sw vt=0.6 vh=0.05 ron=100 roff=1e12
.ends
"""


def write(name, about, text):
    with open(os.path.join(here, f"first_capture_{name}.spice"), "w") as out:
        out.write(f"{made}\n* {about}\n{text}")


def standin(name, about, high=1, low=0, delay="0.1n"):
    write(name, about, flip_flop.replace("HIGH", str(high)).replace("LOW", str(low)).replace("DELAY", delay))


standin("ideal", "outputs at the rails 0.1 ns after the edge")
standin("late", "outputs 1.5 ns after the edge, just past the 1.4 ns at which the bench samples them", delay="1.5n")
standin("in_time", "outputs 1.3 ns after the edge, just inside the 1.4 ns at which the bench samples them", delay="1.3n")
standin("high_89", "outputs high at 89 % of VDD, just below the bench's 90 %", high=0.89)
standin("high_91", "outputs high at 91 % of VDD, just above the bench's 90 %", high=0.91)
standin("low_11", "outputs low at 11 % of VDD, just above the bench's 10 %", low=0.11)
standin("low_09", "outputs low at 9 % of VDD, just below the bench's 10 %", low=0.09)
write("keeps", "outputs that keep the cleared state whatever D and CLK do",
      ".subckt rasinel_sccerrb_1 D CLK RESET_B Q Q_N VDD VSS\nrq Q VSS 10\nrqn Q_N VDD 10\n.ends\n")
write("ports", "a stand-in without its Q_N port",
      ".subckt rasinel_sccerrb_1 D CLK RESET_B Q VDD VSS\nrq Q VSS 10\n.ends\n")
