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
# Ages of the sample that are characterised as corners of their own, with the fresh cells (none in the full run)
SAMPLE_AGES := $(shell $(PYTHON) -c "import sys, tomllib; print(' '.join(tomllib.load(open(sys.argv[1], 'rb')).get('ages', [])))" $(SAMPLE))
# Cells of the scale check, trained at the pairs of build/training/<corner>.toml and checked at check_ages
optional = $(shell $(PYTHON) -c "import sys, tomllib; print(' '.join(tomllib.load(open(sys.argv[1], 'rb')).get(sys.argv[2], [])))" $(SAMPLE) $(1))
SCALE_CELLS := $(call optional,scale_cells)
CHECK_AGES := $(call optional,check_ages)
# The code and config that each kind of target is written by
CODE := $(wildcard erta/*.py erta/characterise/*.py erta/liberty/*.py erta/spice/*.py erta/decks/*.sp)
SOURCES := $(CODE) config/corners.toml config/groups.toml config/left_out.toml
AGE_SOURCES := $(CODE) $(filter-out erta/ageing/derate.py erta/ageing/fit.py erta/ageing/scalecheck.py,$(wildcard erta/ageing/*.py)) config/corners.toml config/ageing.toml config/probabilities.toml

# Under make -jN every job slot is one core, so each cell runs one ngspice worker unless WORKERS
# says otherwise. A serial make gives each cell every core the process may use.
parallel = $(filter-out -j1,$(filter -j% --jobserver%,$(MAKEFLAGS)))
workers = $(if $(WORKERS),--workers $(WORKERS),$(if $(parallel),--workers 1))

.PHONY: all install libs age test pytest signoff full groups corner-sample report bench clean FORCE

# A failed characterisation leaves no file that make would take as done
.DELETE_ON_ERROR:

all: libs

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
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

# Aged netlists of the sample's cells, less its fresh_only cells, at each of its corners and at the ages
# of config/ageing.toml. One erta age call writes every age and cell of a corner.
AGE_CELLS := $(shell $(PYTHON) -c "import sys, tomllib; table = tomllib.load(open(sys.argv[1], 'rb')); print(' '.join(cell for cell in table['cells'] if cell not in table.get('fresh_only', [])))" $(SAMPLE))
AGES := $(shell $(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('config/ageing.toml', 'rb'))['ages']))")
AGED := $(foreach corner,$(CORNERS),age-$(corner))
aged_netlists = $(foreach age,$(AGES),$(foreach cell,$(AGE_CELLS),$(BUILD)/netlist/$(1)_$(age)/$(cell).sp))
.PHONY: $(AGED)

age: $(AGED)

define aged_corner
age-$(1): $(call aged_netlists,$(1))

$(call aged_netlists,$(1)) $(if $(SCALE_CELLS),$(BUILD)/training/$(1).toml) &: $(AGE_SOURCES) | $(VENV)/installed
	$(ERTA) age --corner $(1) --cells $(AGE_CELLS) --build $(BUILD) --ages $(AGES) $(if $(SCALE_CELLS),--training) \
	    $(if $(WORKERS),--workers $(WORKERS))
endef
$(foreach corner,$(CORNERS),$(eval $(call aged_corner,$(corner))))

# Aged corners of the sample. A cell's fresh and aged netlists are characterised in one run, so that they share
# each table's grid and each point's time step; its fresh_only cells run fresh alone by the rule above.
AGED_LIBS := $(foreach corner,$(CORNERS),$(foreach age,$(SAMPLE_AGES),$(BUILD)/lib/erta_$(corner)_$(age).lib))
DERATES := $(foreach corner,$(CORNERS),$(foreach age,$(SAMPLE_AGES),$(BUILD)/derate/$(corner)_$(age)/report.txt))
DERATE_SOURCES := $(CODE) $(wildcard erta/ageing/*.py) config/ageing.toml

define aged_cell
$(BUILD)/cells/$(1)/$(2).json $(foreach age,$(SAMPLE_AGES),$(BUILD)/cells/$(1)_$(age)/$(2).json) &: $(SOURCES) \
		$(foreach age,$(SAMPLE_AGES),$(BUILD)/netlist/$(1)_$(age)/$(2).sp) | $(VENV)/installed
	$(ERTA) characterise --corner $(1) --ages $(SAMPLE_AGES) --cells $(2) --build $(BUILD) $(workers)
endef

# A cell of the scale check runs its training places and check ages in the same run, so that they refine the
# common grid too
define scale_cell
$(BUILD)/cells/$(1)/$(2).json $(foreach age,$(SAMPLE_AGES) $(CHECK_AGES),$(BUILD)/cells/$(1)_$(age)/$(2).json) &: \
		$(SOURCES) $(BUILD)/training/$(1).toml \
		$(foreach age,$(SAMPLE_AGES) $(CHECK_AGES),$(BUILD)/netlist/$(1)_$(age)/$(2).sp) | $(VENV)/installed
	$(ERTA) characterise --corner $(1) --ages $(SAMPLE_AGES) $(CHECK_AGES) --training --cells $(2) --build $(BUILD) \
	    $(workers)
endef

# The derate fit of the scale cells at a corner, and their scaled cell libraries at each check age and at age 0.
# Those cells alone map no design and make no library, so the per-cell files are what CI judges.
FITS := $(foreach corner,$(CORNERS),$(BUILD)/fit/$(corner)/report.txt)
scaled_cells = $(foreach cell,$(SCALE_CELLS),$(BUILD)/cells/$(1)_$(2)_scaled/$(cell).lib)
SCALED := $(foreach corner,$(CORNERS),$(foreach age,$(CHECK_AGES) 0y,$(call scaled_cells,$(corner),$(age))))

define scale_corner
$(BUILD)/fit/$(1)/report.txt: $(foreach cell,$(SCALE_CELLS),$(BUILD)/cells/$(1)/$(cell).json) $(DERATE_SOURCES) \
		$(foreach age,$(SAMPLE_AGES),$(BUILD)/derate/$(1)_$(age)/report.txt) | $(VENV)/installed
	$(ERTA) fit --derates --corner $(1) --cells $(SCALE_CELLS) --build $(BUILD)
endef

define scaled_library
$(call scaled_cells,$(1),$(2)) &: $(BUILD)/fit/$(1)/report.txt $(DERATE_SOURCES) | $(VENV)/installed
	$(ERTA) scale --corner $(1) --age $(2) --cells $(SCALE_CELLS) --build $(BUILD)
	@# signoff judges scaled cells on the aged netlists of their age
	$(if $(filter-out 0y,$(2)),ln -sfn $(1)_$(2) $(BUILD)/netlist/$(1)_$(2)_scaled,true)
endef

define aged_library
$(BUILD)/lib/erta_$(1)_$(2).lib: $(BUILD)/sample.list $(foreach cell,$(AGE_CELLS),$(BUILD)/cells/$(1)_$(2)/$(cell).json) \
		$(SOURCES) | $(VENV)/installed
	$(ERTA) merge --corner $(1) --age $(2) --cells $(AGE_CELLS) --build $(BUILD)
	ln -sfn $(1)_$(2) $(BUILD)/netlist/$(1)_$(2)_cells

$(BUILD)/derate/$(1)_$(2)/report.txt: $(foreach cell,$(AGE_CELLS),$(BUILD)/cells/$(1)/$(cell).json \
		$(BUILD)/cells/$(1)_$(2)/$(cell).json) $(DERATE_SOURCES) | $(VENV)/installed
	$(ERTA) derate --corner $(1) --age $(2) --cells $(AGE_CELLS) --build $(BUILD)
endef

libs: $(AGED_LIBS) $(DERATES) $(if $(SCALE_CELLS),$(FITS) $(SCALED))

ifneq ($(SAMPLE_AGES),)
$(foreach corner,$(CORNERS),$(foreach cell,$(filter-out $(SCALE_CELLS),$(AGE_CELLS)),$(eval $(call aged_cell,$(corner),$(cell)))))
$(foreach corner,$(CORNERS),$(foreach cell,$(filter $(SCALE_CELLS),$(AGE_CELLS)),$(eval $(call scale_cell,$(corner),$(cell)))))
$(foreach corner,$(CORNERS),$(foreach age,$(SAMPLE_AGES),$(eval $(call aged_library,$(corner),$(age)))))
endif
ifneq ($(SCALE_CELLS),)
$(foreach corner,$(CORNERS),$(eval $(call scale_corner,$(corner))))
$(foreach corner,$(CORNERS),$(foreach age,$(CHECK_AGES) 0y,$(eval $(call scaled_library,$(corner),$(age)))))
endif

test: pytest signoff

pytest: $(VENV)/installed
	$(VENV)/bin/pytest -q

# signoff judges a configuration's cells at each of its corners, so the fresh CI library (every sample cell)
# and the aged corner (less the fresh_only cells) are two configurations. Both must pass.
signoff: $(LIBS) $(AGED_LIBS) $(SCALED)
	signoff run signoff/fresh.toml; fresh=$$?; signoff run signoff/scale.toml; scaled=$$?; \
	    signoff run signoff/erta.toml && test $$fresh -eq 0 && test $$scaled -eq 0

# The full run: every cell at every shipped corner,
# signed off by signoff/release.toml
full:
	$(MAKE) SAMPLE=config/cells.toml libs
	$(MAKE) SAMPLE=config/other_corners.toml libs
	$(VENV)/bin/python -m erta.checks.corners $(foreach corner,$(call full_list,corners),--library $(BUILD)/lib/erta_$(corner).lib)
	signoff run signoff/release.toml

# Side states that share a timing group, settled over every cell and corner of the full run. Every
# library reads config/groups.toml, so that all corners of a cell write the same when strings.
full_list = $(shell $(PYTHON) -c "import sys, tomllib; print(' '.join(dict.fromkeys(value for path in sys.argv[2:] for value in tomllib.load(open(path, 'rb'))[sys.argv[1]])))" $(1) config/cells.toml config/other_corners.toml)
groups: | $(VENV)/installed
	$(ERTA) groups --corners $(call full_list,corners) --cells $(call full_list,cells) --build $(BUILD) $(if $(WORKERS),--workers $(WORKERS))

# The second corner that tests/test_corners.py reads beside the CI library: the cells of corner_sample in
# config/ci.toml at typ_1p20V_25C, merged from the per-cell files of a full run (FULL=its build folder)
# until CI builds an aged corner. Power groups are dropped to keep the committed file small, because
# OpenSTA pairs corners by timing groups only. FULL_COMMIT names the run's commit where FULL's checkout
# has moved on since.
FULL ?= $(BUILD)
FULL_COMMIT ?= $(shell git -C $(FULL) rev-parse --short HEAD)
SAMPLE_CORNER := typ_1p20V_25C
CORNER_SAMPLE := tests/cases/corners/erta_$(SAMPLE_CORNER).lib
CORNER_CELLS = $(shell $(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('config/ci.toml', 'rb'))['corner_sample']))")
CORNER_DROPPED := internal_power leakage_power

corner-sample: | $(VENV)/installed
	@test -n "$(FULL_COMMIT)" || { echo "no commit for the run in $(FULL); give FULL_COMMIT" >&2; exit 1; }
	rm -rf $(BUILD)/corner-sample
	mkdir -p $(BUILD)/corner-sample/cells/$(SAMPLE_CORNER)
	cp $(foreach cell,$(CORNER_CELLS),$(FULL)/cells/$(SAMPLE_CORNER)/$(cell).lib) $(BUILD)/corner-sample/cells/$(SAMPLE_CORNER)/
	$(ERTA) merge --corner $(SAMPLE_CORNER) --cells $(CORNER_CELLS) --build $(BUILD)/corner-sample
	$(ERTA) subset $(BUILD)/corner-sample/lib/erta_$(SAMPLE_CORNER).lib --cells $(CORNER_CELLS) \
	    --drop $(CORNER_DROPPED) -o $(BUILD)/corner-sample/timing.lib
	{ echo "/* Generated by make corner-sample from the full run of commit $(FULL_COMMIT): the cells of corner_sample in config/ci.toml, merged by erta merge, less their power groups (erta subset --drop $(CORNER_DROPPED)) */"; \
	  cat $(BUILD)/corner-sample/timing.lib; } > $(CORNER_SAMPLE)

# Error histograms against the kit, from the last sign-off run (make test first)
report: $(VENV)/reports-installed
	$(VENV)/bin/python -m erta.reports.histograms --signoff $(BUILD)/signoff/fresh --out $(BUILD)/reports

$(VENV)/reports-installed: pyproject.toml | $(VENV)/installed
	$(VENV)/bin/pip install --quiet -e '.[reports]'
	touch $@

# Speed of the worker pool against one ngspice -b per point, of the Liberty parser, and the cost of
# a corner of the nine cells against commit 4e023eb (build/bench/cost.txt). The figures of 4e023eb are
# kept under build/bench/cost/base and taken again while its commit, corner and worker count hold.
bench: $(VENV)/installed
	$(VENV)/bin/python bench/speed.py $(if $(WORKERS),--workers $(WORKERS))
	$(VENV)/bin/python bench/liberty_speed.py
	$(VENV)/bin/python bench/cost.py --reuse-base $(if $(WORKERS),--workers $(WORKERS))

clean:
	rm -rf $(BUILD)
