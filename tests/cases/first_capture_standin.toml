kind = "cells"
kit = "ihp-sg13g2"

[vars]
standin = "ideal"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[library]
cells = ["rasinel_sccerrb_1"]
schematic = "tests/cases/first_capture_$standin.spice"

[[cell]]
name = "rasinel_sccerrb_1"
ports = "D CLK RESET_B Q Q_N VDD VSS"
bench = "sccerrb_1_first_capture"

[[bench]]
name = "sccerrb_1_first_capture"
deck = "benches/sccerrb_1_first_capture.sp"
