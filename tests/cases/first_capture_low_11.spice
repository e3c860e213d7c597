* made by python3 tests/cases/make_first_capture_standins.py
* outputs low at 11 % of VDD, just above the bench's 10 %
.subckt rasinel_sccerrb_1 D CLK RESET_B Q Q_N VDD VSS
bclockn clockn VSS v = v(VDD) - v(CLK)
bresetn resetn VSS v = v(VDD) - v(RESET_B)
smaster D master clockn VSS switch
cmaster master VSS 10f
bhold held VSS v = v(master)
sslave held slave CLK VSS switch
cslave slave VSS 10f
sclear slave VSS resetn VSS switch
btrue qin VSS v = 1 * v(slave) + 0.11 * (v(VDD) - v(slave))
bcomplement qnin VSS v = 1 * (v(VDD) - v(slave)) + 0.11 * v(slave)
tq qin VSS qout VSS z0=100 td=0.1n
rq qout VSS 100
tqn qnin VSS qnout VSS z0=100 td=0.1n
rqn qnout VSS 100
bq Q VSS v = v(qout)
bqn Q_N VSS v = v(qnout)
.model switch sw vt=0.6 vh=0.05 ron=100 roff=1e12
.ends
