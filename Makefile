# obmove build and sign-off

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

# Cells that are moved onto the hv407 row so far
HV_CELLS := inv_1 tie tap
HV_RULES := rules/lv272_to_hv407.toml
HV_MAG := $(HV_CELLS:%=build/mag/hv/obm_hv__%.mag)
HV_GDS := $(HV_CELLS:%=build/gds/hv/obm_hv__%.gds)
RETARGET_CODE := $(wildcard obmove/retarget/*.py) obmove/mag.py obmove/template.py templates/lv272.toml templates/hv407.toml

.PHONY: all check unit draw-lv export-lv extract-lv char-lv lib-lv signoff-lv lef-lv retarget-hv export-hv signoff-hv lef-hv benches pending clean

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
signoff-lv: char-lv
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

# Sign off the target library
signoff-hv: export-hv
	signoff run signoff/obm_hv.toml

# Run the project's own benches of the source library
benches: extract-lv
	$(VENV_PYTHON) benches/clk_capacitance.py --config signoff/obm_lv.toml --lib-dir lib/lv
	$(VENV_PYTHON) benches/flop_comparison.py --config signoff/obm_lv.toml -j $(JOBS)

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
	$(call stage,char_lv,char-lv)
	$(call stage,obm_lv,signoff-lv)
	$(call stage,obm_hv,signoff-hv)
	$(call stage,benches,benches)
	$(call stage,pending,pending)

clean:
	rm -rf build
