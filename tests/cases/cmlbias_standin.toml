kind = "cells"
kit = "ihp-sg13g2"

[vars]
standin = "two_pole"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"

[library]
cells = ["rasinel_cmlbias"]
schematic = "tests/cases/cmlbias_$standin.spice"

[[cell]]
name = "rasinel_cmlbias"
ports = "NBIAS VDD VSS"
bench = "cmlbias_loop"

[[bench]]
name = "cmlbias_loop"
deck = "benches/cmlbias_loop.sp"

[[bench]]
name = "cmlbias_replica"
deck = "benches/cmlbias_replica.sp"

[[bench]]
name = "cmlbias_startup"
deck = "benches/cmlbias_startup.sp"
