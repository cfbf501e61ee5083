# obmove build and sign-off

PYTHON ?= python3.11
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python
OBMOVE := $(VENV_PYTHON) -m obmove.cli

LV_CELLS := $(wildcard cells/lv/*.mag)
LV_NAMES := $(notdir $(basename $(LV_CELLS)))
LV_GDS := $(LV_NAMES:%=build/gds/lv/%.gds)

.PHONY: all check unit draw-lv export-lv signoff-lv lef-lv pending clean

# Build what exists and sign it off
all: signoff-lv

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

# Sign off the source library
signoff-lv: export-lv
	signoff run signoff/obm_lv.toml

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
	$(call stage,obm_lv,signoff-lv)
	$(call stage,pending,pending)

clean:
	rm -rf build
