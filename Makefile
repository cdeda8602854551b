# ERTA: `make` installs and writes the libraries, `make test` runs every test and the sign-off.

PYTHON ?= python3
VENV := .venv
ERTA := $(VENV)/bin/erta
BUILD := build
SAMPLE ?= config/cells.toml
WORKERS ?=

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

list = $(shell $(PYTHON) -c "import sys, tomllib; print(' '.join(tomllib.load(open(sys.argv[1], 'rb'))[sys.argv[2]]))" $(SAMPLE) $(1))
CELLS := $(call list,cells)
CORNERS := $(call list,corners)
LIBS := $(foreach corner,$(CORNERS),$(BUILD)/lib/erta_$(corner).lib)

.PHONY: all install libs test pytest signoff clean

all: libs

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

libs: $(LIBS)

# One library per corner, merged from one file per cell
$(BUILD)/lib/erta_%.lib: $(VENV)/installed $(SAMPLE) $(wildcard erta/*.py erta/*/*.py erta/decks/*.sp) config/corners.toml
	$(ERTA) characterise --corner $* --cells $(CELLS) --build $(BUILD) $(if $(WORKERS),--workers $(WORKERS))
	$(ERTA) merge --corner $* --cells $(CELLS) --build $(BUILD)

test: pytest signoff

pytest: $(VENV)/installed
	$(VENV)/bin/pytest -q

signoff: $(LIBS)
	signoff run signoff/erta.toml

clean:
	rm -rf $(BUILD)
