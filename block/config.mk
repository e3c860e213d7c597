export DESIGN_NAME = rasinel_block
export DESIGN_NICKNAME = rasinel_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RASINEL_HOME)/block/rasinel_block.v
export SDC_FILE = $(RASINEL_HOME)/block/rasinel_block.sdc

# the library's views
export ADDITIONAL_LEFS = $(RASINEL_HOME)/lef/rasinel_sccerrb_1.lef
export ADDITIONAL_GDS = $(RASINEL_HOME)/build/gds/rasinel_sccerrb_1.gds
export ADDITIONAL_TYP_LIBS = $(RASINEL_HOME)/lib/rasinel_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(RASINEL_HOME)/lib/rasinel_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(RASINEL_HOME)/lib/rasinel_fast_1p32V_m40C.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5
export OR_SEED = 1

# tracks on the sites' grid: every placement of a cell then looks the same to pin access
export MAKE_TRACKS = $(RASINEL_HOME)/block/make_tracks.tcl
export FASTROUTE_TCL = $(RASINEL_HOME)/block/fastroute.tcl

# fill without decap cells, as signoff's notes on closing a block with ORFS advise for ihp-sg13g2
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
