kind = "cells"
kit = "ihp-sg13g2"

[vars]
standin = "offset"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[library]
cells = ["rasinel_cml2cmos_1", "rasinel_cmlbias"]
schematic = "tests/cases/cml2cmos_$standin.spice"

[[cell]]
name = "rasinel_cml2cmos_1"
ports = "INP INN Y NBIAS VDD VSS"
bench = "cml2cmos_1_rate"

[[cell]]
name = "rasinel_cmlbias"
ports = "NBIAS VDD VSS"
bench = "cml2cmos_1_rate"

[[bench]]
name = "cml2cmos_1_rate"
deck = "benches/cml2cmos_1_rate.sp"
