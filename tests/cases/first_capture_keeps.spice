* made by python3 tests/cases/make_first_capture_standins.py
* outputs that keep the cleared state whatever D and CLK do
.subckt rasinel_sccerrb_1 D CLK RESET_B Q Q_N VDD VSS
rq Q VSS 10
rqn Q_N VDD 10
.ends
