# liagm: build the cells from source, test them, sign them off.
#   make        cells, then the sign-off
#   make test   cells, pytest, then the sign-off; prints signoff/pending
# Both create the virtual environment they need in .venv.

PYTHON_BOOT ?= $(shell command -v python3.11 || command -v python3)
VENV   := .venv
PYTHON := $(VENV)/bin/python
CELLS  := ra_pair ra_mirror
GDS      := $(foreach c,$(CELLS),build/$(c)/$(c).gds)
NETLISTS := $(foreach c,$(CELLS),build/$(c)/$(c).spice)
SOURCES  := $(wildcard liagm/*.py liagm/layout/*.py) specs/cells.toml

.PHONY: all cells signoff test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: signoff

$(VENV)/.done: pyproject.toml
	$(PYTHON_BOOT) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

cells: $(GDS) $(NETLISTS)

build/%.gds: $(VENV)/.done $(SOURCES)
	$(PYTHON) -m liagm.cli layout $(notdir $*) --out $@

build/%.spice: $(VENV)/.done $(SOURCES) templates/$$(notdir $$*).spice.j2
	$(PYTHON) -m liagm.cli render $(notdir $*) --out $@

# SIGNOFF OPEN exits 0 while every failure is on signoff/pending; the list is
# printed either way.
signoff: cells
	signoff run signoff/ra_cl.toml; rc=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$rc

test: cells
	$(PYTHON) -m pytest -q
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
