kind = "cells"
kit = "ihp-sg13g2"

# test cells of the resistor band, the differential template and mirrored pair routing, drawn into
# build/cases by make cases; -D cases=FOLDER reads a build of one's own
[vars]
cases = "build/cases"

[library]
cells = ["rasinel_case_resistor_divider", "rasinel_case_differential_pair", "rasinel_case_mirror_load",
         "rasinel_case_mirror_pair"]
layout = "$cases/gds/{cell}.gds"
lef = ["$cases/lef/{cell}.lef"]

[[cell]]
name = "rasinel_case_differential_pair"
row = false
ports = "NBIAS INP INN OUTP OUTN VDD VSS"
schematic = "tests/cases/differential_pair.spice"

[[cell]]
name = "rasinel_case_resistor_divider"
schematic = "tests/cases/resistor_divider.spice"

[[cell]]
name = "rasinel_case_mirror_load"
row = false
ports = "INP INN OUT NBIAS VDD VSS"
schematic = "tests/cases/mirror_load.spice"

[[cell]]
name = "rasinel_case_mirror_pair"
row = false
ports = "INP INN OUTP OUTN NBIAS VDD VSS"
schematic = "tests/cases/mirror_pair.spice"
