# Rasinel

Rasinel is a small high-speed cell library for IHP SG13G2 at 1.2 V. It holds energy-recovery flip-flops re-sized with the kit's sg13_lv devices, and current-mode (CML) cells that bring a CML clock or data line into CMOS and back out. Every layout is generated from a stick description by the project's own C++17 tool, `rasinel`, which places devices on a grid derived from the kit's rule values, routes them with its own Metal1 and Metal2 maze router and writes GDS and LEF with its own writers.

## Cells

| Cell | Function | Area | Nearest kit cell |
|---|---|---|---|
| rasinel_sccerrb_1 | SCCER flip-flop, rising edge, active-low asynchronous reset | 13.44 x 3.78 um, 28 sites | sg13g2_dfrbp_1, 13.92 x 3.78 um, 29 sites |
| rasinel_cmlbias | replica bias of the CML cells' tails, drives NBIAS | 44.64 x 3.78 um, 93 sites, differential template | none |
| rasinel_cml2cmos_1 | CML pair INP, INN to a CMOS output rated for 30 fF | 21.60 x 3.78 um, 45 sites, differential template | sg13g2_buf_2, 2.40 x 3.78 um |

The areas are those of the LEF abstracts, the cell's as `make layouts` writes it. The reference manual is in doc/: the cell pages in doc/cells, the stick format, the row and differential templates, the characterisation, the routed block, the pair symmetry check and the design review. rasinel_cml2cmos_1 has no Liberty yet.

## Views

| View | Where | Made by |
|---|---|---|
| GDS, route report | build/gds, build/route | `make layouts` |
| LEF | lef/ | `make views`, from build/lef |
| Liberty, three corners | lib/ | `make views`, from build/lib, which `make liberty` writes with `rasinel char char/rasinel.char --starts lib` |
| Verilog model | cells/CELL/CELL.v | by hand, with its specify block from the typical Liberty by `make views` |

`make liberty` extracts each cell with `signoff extract` and characterises the extracted netlist (doc/characterisation.rst). Its searches start from the committed Liberty, so that an unchanged cell keeps its constraint tables, and `make liberty STARTS=` characterises a new or much changed cell from scratch. `make datasheet` runs the same benches on the kit's sg13g2_dfrbp_1 and writes the comparison in doc/cells.

## Using the library in ORFS

A design on the ihp-sg13g2 platform of ORFS takes the library through three variables of its config.mk.

| Variable | Value |
|---|---|
| ADDITIONAL_LEFS | lef/rasinel_sccerrb_1.lef |
| ADDITIONAL_TYP_LIBS | lib/rasinel_typ_1p20V_25C.lib |
| ADDITIONAL_GDS | build/gds/rasinel_sccerrb_1.gds, written by `make layouts` |

The platform builds its Liberty lists per corner, so the library's Liberty goes in ADDITIONAL_TYP_LIBS, and in ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS for a design that sets CORNERS. The generic ADDITIONAL_LIBS does not reach the platform's LIB_FILES in the installed ORFS. The library ships these corners, each matching a corner of the kit's sg13g2_stdcell Liberty.

| Corner | Supply | Temperature | Liberty |
|---|---|---|---|
| typical | 1.20 V | 25 C | lib/rasinel_typ_1p20V_25C.lib |
| slow | 1.08 V | 125 C | lib/rasinel_slow_1p08V_125C.lib |
| fast | 1.32 V | -40 C | lib/rasinel_fast_1p32V_m40C.lib |

The block in block/ is a worked example (doc/routed_block.rst). It instantiates the library's flip-flops by name and lays its routing tracks on the technology LEF's pitches.

## Build

    make

This installs the Debian packages that the tool builds with where they are missing (cmake, g++, make, nlohmann-json3-dev, libboost-dev, doctest-dev), builds `rasinel` in build/tool and writes every cell's GDS, LEF and route report under build/. It needs `PDK_ROOT` set to the folder that holds ihp-sg13g2. `make views` copies the rebuilt LEF and Liberty over the committed ones.

## Test

    make check

This runs the tool's unit tests, rebuilds every layout, checks the cell area, builds the router regression cells of tests/cases and runs the kit's DRC on them with `signoff run signoff/cases.toml --only drc`, checks the test cells of the resistor band, the differential template and mirrored pair routing with DRC, LVS and the LEF check (tests/cases/template_cases.toml), places every row cell at each Metal2 track offset of an ORFS block and runs OpenROAD's pin access on it (scripts/pin_access.sh), places and routes the block of block/ with ORFS (scripts/block.sh), rebuilds the Liberty from the extracted netlists and tests the characteriser (tests/char_test.sh) and the benches of the CML cells and the first-capture bench of rasinel_sccerrb_1 on stand-ins (tests/cmlbias_bench_test.sh, tests/cml2cmos_bench_test.sh, tests/first_capture_bench_test.sh), and then runs the sign-off command over the whole library with `signoff run signoff/rasinel.toml`, which also runs the function bench of each cell on its extracted netlist at the three corners. It prints signoff/pending and each step's time, and fails when any step fails.

## Sign-off

The project needs the installed sign-off command `signoff`, which judges the library's layouts, views and benches against the locked limits in signoff/rasinel.limits.toml. Its last line gives the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending with its reason, and no release is cut while that list holds a row.

The other tools come with the machine: KLayout with its Python module, Magic, Netgen, ngspice, OpenROAD with the ihp-sg13g2 platform of ORFS, and the IHP SG13G2 kit.
