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
ifeq ($(CELLS),)
$(error $(SAMPLE) gives no cells)
endif
ifeq ($(CORNERS),)
$(error $(SAMPLE) gives no corners)
endif
LIBS := $(foreach corner,$(CORNERS),$(BUILD)/lib/erta_$(corner).lib)
SOURCES := $(wildcard erta/*.py erta/characterise/*.py erta/liberty/*.py erta/spice/*.py erta/decks/*.sp) config/corners.toml \
           $(wildcard config/groups.toml)

# Under make -jN every job slot is one core, so each cell runs one ngspice worker unless WORKERS
# says otherwise. A serial make gives each cell every core the process may use.
parallel = $(filter-out -j1,$(filter -j% --jobserver%,$(MAKEFLAGS)))
workers = $(if $(WORKERS),--workers $(WORKERS),$(if $(parallel),--workers 1))

.PHONY: all install libs test pytest signoff full groups report bench clean FORCE

# A failed characterisation leaves no file that make would take as done
.DELETE_ON_ERROR:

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

# One target per cell and corner. Every run writes the cell's .json, and its .lib or its .miss.
$(BUILD)/cells/%.json: $(SOURCES) | $(VENV)/installed
	$(ERTA) characterise --corner $(*D) --cells $(*F) --build $(BUILD) $(workers)

# One library per corner, merged from the files of its cells
$(LIBS): $(BUILD)/lib/erta_%.lib: $(BUILD)/sample.list $(foreach cell,$(CELLS),$(BUILD)/cells/%/$(cell).json) $(SOURCES) | $(VENV)/installed
	$(ERTA) merge --corner $* --cells $(CELLS) --build $(BUILD)
	@# signoff judges the per-cell files as a corner of their own, on the same netlists
	ln -sfn $* $(BUILD)/netlist/$*_cells

test: pytest signoff

pytest: $(VENV)/installed
	$(VENV)/bin/pytest -q

signoff: $(LIBS)
	signoff run signoff/erta.toml

# The full run: every cell at every shipped corner,
# signed off by signoff/release.toml
full:
	$(MAKE) SAMPLE=config/cells.toml libs
	$(MAKE) SAMPLE=config/other_corners.toml libs
	signoff run signoff/release.toml

# Side states that share a timing group, settled over every cell and corner of the full run. Every
# library reads config/groups.toml, so that all corners of a cell write the same when strings.
full_list = $(shell $(PYTHON) -c "import sys, tomllib; print(' '.join(dict.fromkeys(value for path in sys.argv[2:] for value in tomllib.load(open(path, 'rb'))[sys.argv[1]])))" $(1) config/cells.toml config/other_corners.toml)
groups: | $(VENV)/installed
	$(ERTA) groups --corners $(call full_list,corners) --cells $(call full_list,cells) --build $(BUILD) $(if $(WORKERS),--workers $(WORKERS))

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
