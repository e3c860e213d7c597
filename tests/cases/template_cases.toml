kind = "cells"
kit = "ihp-sg13g2"

# test cells of the resistor band and the differential template, drawn into build/cases by make cases;
# -D cases=FOLDER reads a build of one's own
[vars]
cases = "build/cases"

[library]
cells = ["rasinel_case_resistor_divider", "rasinel_case_differential_pair"]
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
