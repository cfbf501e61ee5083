# obmove build and sign-off

# Delete the target of a recipe that fails, so that the next run does not take it as built
.DELETE_ON_ERROR:

PYTHON ?= python3.11
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python
OBMOVE := $(VENV_PYTHON) -m obmove.cli

LV_CELLS := $(wildcard cells/lv/*.mag)
LV_NAMES := $(notdir $(basename $(LV_CELLS)))
LV_GDS := $(LV_NAMES:%=build/gds/lv/%.gds)

# Cells that obmove char characterises, in Liberty order
LV_CHAR_CELLS := obm_lv__inv_1 obm_lv__tie obm_lv__tap obm_lv__tgff_1 obm_lv__pufbit_1
JOBS ?= $(shell nproc)

# Cells that are moved onto the hv407 row so far, and those of them that obmove char characterises
HV_CELLS := inv_1 tie tap fill_1 fill_2 tgff_1 pufbit_1
HV_CHAR_NAMES := inv_1 tie tap tgff_1 pufbit_1
HV_RULES := rules/lv272_to_hv407.toml
HV_MAG := $(HV_CELLS:%=build/mag/hv/obm_hv__%.mag)
HV_GDS := $(HV_CELLS:%=build/gds/hv/obm_hv__%.gds)
RETARGET_CODE := $(wildcard obmove/retarget/*.py) obmove/mag.py obmove/template.py templates/lv272.toml templates/hv407.toml

# The PDK's hd cells that hold obmove char to the PDK's own Liberty
REFERENCE_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__dfxtp_1
REFERENCE_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef

.PHONY: all check unit char-reference signoff-reference draw-lv export-lv extract-lv char-lv lib-lv signoff-lv lef-lv retarget-hv export-hv extract-hv char-hv lib-hv signoff-hv lef-hv block-lv block-hv block-netlists size size-full benches pending clean

# Build what exists and sign it off
all: signoff-lv signoff-hv

# Set up the Python environment
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --upgrade pip
	$(VENV_PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# Run the unit tests
unit: $(VENV)/.installed
	$(VENV_PYTHON) -m pytest -q tests

# Redraw the source cells that drawing scripts make
draw-lv: $(VENV)/.installed
	for script in cells/lv/draw_*.py; do $(VENV_PYTHON) $$script || exit 1; done

# Export the source cells
build/gds/lv/%.gds build/lef/lv/%.lef: cells/lv/%.mag templates/lv272.toml obmove/magic.py obmove/tcl/export.tcl $(VENV)/.installed
	$(OBMOVE) export --template templates/lv272.toml --gds-dir build/gds/lv --lef-dir build/lef/lv --work-dir build/export/lv $<

export-lv: $(LV_GDS)

# Copy the rebuilt LEF into the committed views
lef-lv: export-lv
	mkdir -p lef/lv
	cp build/lef/lv/*.lef lef/lv/

# Extract the source cells and the PDK's dfxtp_1 for characterisation and benches
LV_EXTRACTED := build/extracted/lv.stamp
$(LV_EXTRACTED): $(LV_GDS) signoff/obm_lv.toml
	signoff extract signoff/obm_lv.toml $(LV_CHAR_CELLS) sky130_fd_sc_hd__dfxtp_1
	touch $@

extract-lv: $(LV_EXTRACTED)

# Characterise the source cells at every corner of their sign-off
LV_LIBS := build/lib/lv/lv.stamp
CHAR_CODE := $(wildcard obmove/char/*.py)
$(LV_LIBS): $(LV_EXTRACTED) cells/lv/cells.toml $(CHAR_CODE) $(wildcard lef/lv/*.lef) $(VENV)/.installed
	$(OBMOVE) char --config signoff/obm_lv.toml --cells cells/lv/cells.toml --lefs lef/lv \
		--out build/lib/lv --runs build/char/lv --library obm_lv -j $(JOBS) $(LV_CHAR_CELLS)
	touch $@

char-lv: $(LV_LIBS)

# Copy the rebuilt Liberty into the committed views and regenerate the specify blocks
lib-lv: char-lv
	mkdir -p lib/lv
	cp build/lib/lv/*.lib lib/lv/
	$(VENV_PYTHON) cells/lv/write_specify.py --lib lib/lv/obm_lv__tt_025C_1v80.lib cells/lv/obm_lv__inv_1.v cells/lv/obm_lv__tgff_1.v

# Sign off the source library
signoff-lv: char-lv block-lv
	signoff run signoff/obm_lv.toml

# Move a source cell onto the hv407 row
build/mag/hv/obm_hv__%.mag: cells/lv/obm_lv__%.mag $(HV_RULES) $(RETARGET_CODE) $(VENV)/.installed
	$(OBMOVE) retarget --rules $(HV_RULES) --out-dir build/mag/hv --work-dir build/retarget $<

retarget-hv: $(HV_MAG)

# Export the target cells
build/gds/hv/%.gds build/lef/hv/%.lef: build/mag/hv/%.mag templates/hv407.toml obmove/magic.py obmove/tcl/export.tcl $(VENV)/.installed
	$(OBMOVE) export --template templates/hv407.toml --gds-dir build/gds/hv --lef-dir build/lef/hv --work-dir build/export/hv $<

export-hv: $(HV_GDS)

# Copy the rebuilt LEF into the committed views
lef-hv: export-hv
	mkdir -p lef/hv
	cp build/lef/hv/*.lef lef/hv/

# Extract and characterise the target cells at every corner of their sign-off
HV_CHAR_CELLS := $(HV_CHAR_NAMES:%=obm_hv__%)
HV_EXTRACTED := build/extracted/hv.stamp
$(HV_EXTRACTED): $(HV_GDS) signoff/obm_hv.toml
	signoff extract signoff/obm_hv.toml $(HV_CHAR_CELLS)
	touch $@

extract-hv: $(HV_EXTRACTED)

HV_LIBS := build/lib/hv/hv.stamp
$(HV_LIBS): $(HV_EXTRACTED) cells/hv/cells.toml $(CHAR_CODE) $(wildcard lef/hv/*.lef) $(VENV)/.installed
	$(OBMOVE) char --config signoff/obm_hv.toml --cells cells/hv/cells.toml --lefs lef/hv \
		--out build/lib/hv --runs build/char/hv --library obm_hv -j $(JOBS) $(HV_CHAR_CELLS)
	touch $@

char-hv: $(HV_LIBS)

# Copy the rebuilt Liberty into the committed views and regenerate the specify blocks
lib-hv: char-hv
	mkdir -p lib/hv
	cp build/lib/hv/*.lib lib/hv/
	$(VENV_PYTHON) cells/lv/write_specify.py --lib lib/hv/obm_hv__tt_025C_5v00.lib cells/hv/obm_hv__inv_1.v cells/hv/obm_hv__tgff_1.v
	$(VENV_PYTHON) benches/tgff_limits.py --schematic cells/hv/obm_hv__tgff_1.spice --lib lib/hv/obm_hv__tt_025C_5v00.lib --out sizing/tgff_1.toml

# Sign off the target library
signoff-hv: char-hv block-hv
	signoff run signoff/obm_hv.toml

# Write the structural netlist of idcap in each library
block-netlists:
	$(PYTHON) block/write_idcap.py --prefix obm_lv__ --out block/obm_lv/idcap.v
	$(PYTHON) block/write_idcap.py --prefix obm_hv__ --out block/obm_hv/idcap.v

# Place and route idcap, write its GDS, check it against its netlist and time it.
# A failed step removes the GDS, so that signoff never judges a stale block.
BLOCK_CODE := block/route.tcl block/timing.tcl block/idcap.sdc block/platform.py $(wildcard obmove/block/*.py) \
	obmove/template.py $(VENV)/.installed
RC_RULES := $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
define route_block
	rm -rf build/block/$(1)
	mkdir -p build/block/$(1)
	$(VENV_PYTHON) block/platform.py block/$(1).toml --out build/block/$(1)/platform.tcl
	cd build/block/$(1) && BLOCK_PLATFORM=platform.tcl BLOCK_OUT=. BLOCK_SDC=$(CURDIR)/block/idcap.sdc \
		BLOCK_RC_RULES=$(RC_RULES) openroad -exit -no_init $(CURDIR)/block/route.tcl > route.log 2>&1; \
		status=$$?; grep '^route:' route.log; \
		if [ $$status -ne 0 ]; then tail -20 route.log; echo "route: FAILED, see build/block/$(1)/route.log"; exit 1; fi
	$(VENV_PYTHON) -m obmove.block.gds block/$(1).toml --def build/block/$(1)/idcap.def --out $@
	$(VENV_PYTHON) -m obmove.block.instances block/$(1).toml --odb build/block/$(1)/idcap.odb
	$(VENV_PYTHON) -m obmove.block.timing block/$(1).toml --config signoff/$(1).toml --block-dir build/block/$(1)
endef

build/block/obm_lv/idcap.gds: block/obm_lv.toml block/obm_lv/idcap.v $(BLOCK_CODE) $(LV_GDS) \
		$(wildcard lef/lv/*.lef) $(wildcard lib/lv/*.lib) signoff/obm_lv.toml templates/lv272.toml
	$(call route_block,obm_lv)

build/block/obm_hv/idcap.gds: block/obm_hv.toml block/obm_hv/idcap.v $(BLOCK_CODE) $(HV_GDS) \
		$(wildcard lef/hv/*.lef) lef/obm_hv_site.lef $(wildcard lib/hv/*.lib) signoff/obm_hv.toml templates/hv407.toml
	$(call route_block,obm_hv)

block-lv: build/block/obm_lv/idcap.gds

block-hv: build/block/obm_hv/idcap.gds

# Extract the PDK's hd cells as char_reference.toml does, and characterise them
REFERENCE_EXTRACTED := build/extracted/reference/reference.stamp
$(REFERENCE_EXTRACTED): signoff/char_reference.toml
	signoff extract signoff/char_reference.toml $(REFERENCE_CELLS) --to build/extracted/reference
	touch $@

REFERENCE_LIBS := build/lib/reference/reference.stamp
$(REFERENCE_LIBS): $(REFERENCE_EXTRACTED) cells/reference/cells.toml $(CHAR_CODE) $(VENV)/.installed
	$(OBMOVE) char --config signoff/char_reference.toml --cells cells/reference/cells.toml \
		--netlists build/extracted/reference --lefs $(REFERENCE_LEF) --out build/lib/reference \
		--runs build/char/reference --library char_reference -j $(JOBS) $(REFERENCE_CELLS)
	touch $@

char-reference: $(REFERENCE_LIBS)

# Sign obmove char off against the PDK's own Liberty, and print the median error of each table
signoff-reference: char-reference
	signoff run signoff/char_reference.toml
	$(VENV_PYTHON) benches/reference_errors.py

# Run the Monte Carlo and the regression of the hv tgff_1, 40 dies at tt and ss
SIZE_ARGUMENTS := --bench sizing/tgff_1.bench.toml --config signoff/obm_hv.toml \
	--netlist build/extracted/obm_hv__tgff_1.spice
size: extract-hv $(VENV)/.installed
	$(OBMOVE) size $(SIZE_ARGUMENTS) --out build/size/tgff_1 --runs build/size/runs -j $(JOBS)

# Run the same with 300 dies a corner, outside CI
size-full: extract-hv $(VENV)/.installed
	$(OBMOVE) size $(SIZE_ARGUMENTS) --dies 300 --out build/full/size/tgff_1 --runs build/full/size/runs -j $(JOBS)

# Run the project's own benches
benches: extract-lv extract-hv
	$(VENV_PYTHON) -m obmove.puf sigma-check --model sky130_fd_pr__nfet_01v8 --width 0.42 --length 0.15 \
		--run-dir build/puf/sigma_lv
	$(VENV_PYTHON) -m obmove.puf sigma-check --model sky130_fd_pr__nfet_g5v0d10v5 --width 0.42 --length 0.5 \
		--run-dir build/puf/sigma_hv
	$(VENV_PYTHON) benches/clk_capacitance.py --config signoff/obm_lv.toml --lib-dir lib/lv
	$(VENV_PYTHON) benches/flop_energy.py --config signoff/obm_lv.toml --lib lib/lv/obm_lv__tt_025C_1v80.lib \
		--cell obm_lv__tgff_1 --run-dir build/flop_energy/lv --out build/flop_energy/lv.txt
	$(VENV_PYTHON) benches/flop_energy.py --config signoff/obm_hv.toml --lib lib/hv/obm_hv__tt_025C_5v00.lib \
		--cell obm_hv__tgff_1 --run-dir build/flop_energy/hv --out build/flop_energy/hv.txt
	$(VENV_PYTHON) benches/flop_comparison.py --config signoff/obm_lv.toml -j $(JOBS)
	$(VENV_PYTHON) benches/clk_capacitance.py --config signoff/obm_hv.toml --lib-dir lib/hv --cell obm_hv__tgff_1 \
		--out build/clk_capacitance/hv
	$(VENV_PYTHON) benches/flop_comparison.py --config signoff/obm_hv.toml --cells obm_hv__tgff_1 --pdk-corner none \
		--table build/flop_comparison/hv.rst -j $(JOBS)

# Print the pending list
pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Run one stage of the test command and print its time
define stage
	@echo "check: stage $(1) starts"
	@start=$$(date +%s); $(MAKE) --no-print-directory $(2) || exit 1; \
	echo "check: stage $(1) took $$(( $$(date +%s) - start )) s"
endef

# Run the test command
check:
	$(call stage,unit,unit)
	$(call stage,reference,signoff-reference)
	$(call stage,char_lv,char-lv)
	$(call stage,block_lv,block-lv)
	$(call stage,obm_lv,signoff-lv)
	$(call stage,char_hv,char-hv)
	$(call stage,block_hv,block-hv)
	$(call stage,obm_hv,signoff-hv)
	$(call stage,size,size)
	$(call stage,benches,benches)
	$(call stage,pending,pending)

clean:
	rm -rf build
