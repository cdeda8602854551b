# ERTA: `make` installs and writes the libraries, `make test` runs every test and the sign-off.

PYTHON ?= python3
VENV := .venv
# The package runs from this folder, so that a patched copy of the project runs its own code.
ERTA := $(VENV)/bin/python -m erta.cli
BUILD ?= build
SAMPLE ?= config/ci.toml
WORKERS ?=

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
export PYTHONPATH := $(CURDIR)

list = $(shell $(PYTHON) -c "import sys, tomllib; print(' '.join(tomllib.load(open(sys.argv[1], 'rb'))[sys.argv[2]]))" $(SAMPLE) $(1))
CELLS := $(call list,cells)
CORNERS := $(call list,corners)
LIBS := $(foreach corner,$(CORNERS),$(BUILD)/lib/erta_$(corner).lib)

.PHONY: all install libs test pytest signoff full report bench clean FORCE

all: libs

install: $(VENV)/installed

# Made once; remove .venv to reinstall after a change of dependencies.
$(VENV)/installed:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

libs: $(LIBS)

# The cells and corners of the last build, rewritten only when they change
$(BUILD)/sample.list: FORCE
	@mkdir -p $(BUILD)
	@echo "$(CELLS) at $(CORNERS)" | cmp -s - $@ || echo "$(CELLS) at $(CORNERS)" > $@

# One library per corner, merged from one file per cell
$(BUILD)/lib/erta_%.lib: $(BUILD)/sample.list $(wildcard erta/*.py erta/characterise/*.py erta/liberty/*.py erta/spice/*.py erta/decks/*.sp) config/corners.toml | $(VENV)/installed
	$(ERTA) characterise --corner $* --cells $(CELLS) --build $(BUILD) $(if $(WORKERS),--workers $(WORKERS))
	$(ERTA) merge --corner $* --cells $(CELLS) --build $(BUILD)
	@# signoff judges the per-cell files as a corner of their own, on the same netlists
	ln -sfn $* $(BUILD)/netlist/$*_cells

test: pytest signoff

pytest: $(VENV)/installed
	$(VENV)/bin/pytest -q

signoff: $(LIBS)
	signoff run signoff/erta.toml

# The full run: every cell at slow_1p08V_125C and the CI sample's cells at the other
# shipped corners, signed off by signoff/release.toml
full:
	$(MAKE) SAMPLE=config/cells.toml libs
	$(MAKE) SAMPLE=config/other_corners.toml libs
	signoff run signoff/release.toml

# Error histograms against the kit, from the last sign-off run (make test first)
report: $(VENV)/reports-installed
	$(VENV)/bin/python -m erta.reports.histograms --signoff $(BUILD)/signoff/erta --out $(BUILD)/reports

$(VENV)/reports-installed: | $(VENV)/installed
	$(VENV)/bin/pip install --quiet -e '.[reports]'
	touch $@

# Speed of the worker pool against one ngspice -b per point, of the Liberty parser, and the cost of
# a corner against commit 4e023eb (build/bench/cost.txt)
bench: $(VENV)/installed
	$(VENV)/bin/python bench/speed.py $(if $(WORKERS),--workers $(WORKERS))
	$(VENV)/bin/python bench/liberty_speed.py
	$(VENV)/bin/python bench/cost.py $(if $(WORKERS),--workers $(WORKERS))

clean:
	rm -rf $(BUILD)
