* made by python3 tests/cases/make_first_capture_standins.py
* a stand-in without its Q_N port
.subckt rasinel_sccerrb_1 D CLK RESET_B Q VDD VSS
rq Q VSS 10
.ends
