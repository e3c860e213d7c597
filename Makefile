CELLS := rasinel_sccerrb_1 rasinel_cmlbias rasinel_cml2cmos_1
ROW_CELLS := rasinel_sccerrb_1
TIMED_CELLS := rasinel_sccerrb_1
CASES := slot_fill_notch two_flip_flops columns_17_straps columns_17 buffer resistor_divider differential_pair mirror_load mirror_pair
JOBS ?= $(shell nproc)
TOOL := build/tool/rasinel
STARTS ?= lib

.PHONY: all packages tool layouts extract liberty datasheet cases pin-access block views test unit signoff check clean

all: layouts

packages:
	sh scripts/install-packages.sh

tool: packages
	cmake -S . -B build/tool -DCMAKE_BUILD_TYPE=Release > /dev/null
	$(MAKE) -C build/tool -j$(JOBS) --no-print-directory

layouts: tool
	@for cell in $(CELLS); do \
	  $(TOOL) layout cells/$$cell/$$cell.stick --gds build/gds/$$cell.gds --lef build/lef/$$cell.lef \
	    --report build/route/$$cell.txt || exit 1; \
	done

# the netlists that signoff's models checks simulate, and the Liberty from them
extract: layouts
	@for cell in $(CELLS); do signoff extract signoff/rasinel.toml $$cell > /dev/null || exit 1; done

# each search starts from the committed Liberty; STARTS= characterises from the neighbours' results alone
liberty: tool extract
	$(TOOL) char char/rasinel.char --out build/lib --work build/char --jobs $(JOBS) $(if $(STARTS),--starts $(STARTS))

# the kit's flip-flop through the same benches, beside the library's cells
datasheet: liberty
	signoff extract signoff/rasinel.toml sg13g2_dfrbp_1 > /dev/null
	$(TOOL) char char/reference.char --out build/reference/lib --work build/reference --jobs $(JOBS)
	python3 scripts/datasheet.py build/char build/reference rasinel_sccerrb_1 sg13g2_dfrbp_1 \
	  > doc/cells/rasinel_sccerrb_1_datasheet.rst

# the tool keeps an older layout when a run fails, so a case's outputs are removed first; a case that does not
# route then leaves no layout, and signoff's drc reports it
cases: tool
	@for case in $(CASES); do \
	  cell=$$(awk '$$1 == "cell" { print $$2 }' tests/cases/$$case.stick); \
	  rm -f build/cases/gds/$$cell.gds build/cases/lef/$$cell.lef build/cases/route/$$cell.txt; \
	  $(TOOL) layout tests/cases/$$case.stick --gds build/cases/gds/$$cell.gds --lef build/cases/lef/$$cell.lef \
	    --report build/cases/route/$$cell.txt || echo "case $$case: no layout"; \
	done

# every row cell at each Metal2 track offset of an ORFS block, in eight rows and both flips
pin-access: layouts
	bash scripts/pin_access.sh $(foreach cell,$(ROW_CELLS),build/lef/$(cell).lef) -- $(ROW_CELLS)

# every row cell beside kit cells, placed and routed by ORFS
block: layouts
	bash scripts/block.sh

# copies the rebuilt abstracts and Liberty over the committed ones, and the specify blocks from the typical Liberty
views: layouts liberty
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	@for cell in $(TIMED_CELLS); do \
	  python3 scripts/specify_from_liberty.py lib/rasinel_typ_1p20V_25C.lib cells/$$cell/$$cell.v || exit 1; \
	done

unit: tool
	cd build/tool && ctest --output-on-failure -j$(JOBS)

signoff: layouts
	signoff run signoff/rasinel.toml -j $(JOBS)

test:
	bash scripts/check.sh

check: test

clean:
	rm -rf build
