# =============================================================================
# Makefile  build, check, test and sign off the cells
# =============================================================================
PYTHON_BOOT ?= $(shell command -v python3.11 || command -v python3)
VENV     := .venv
PYTHON   := $(VENV)/bin/python
CELLS    := ra_pair ra_mirror
GDS      := $(foreach c,$(CELLS),build/$(c)/$(c).gds)
NETLISTS := $(foreach c,$(CELLS),build/$(c)/$(c).spice)
SOURCES  := $(wildcard liagm/*.py liagm/layout/*.py) specs/cells.toml
TABLES   := build/tables/.done
JOBS     ?= $(shell nproc)

.PHONY: all cells tables check signoff test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: check signoff

# -----------------------------------------------------------------------------
# Environment
# -----------------------------------------------------------------------------
$(VENV)/.done: pyproject.toml
	$(PYTHON_BOOT) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test,check]'
	touch $@

# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------
cells: $(GDS) $(NETLISTS)

build/%.gds: $(VENV)/.done $(SOURCES)
	$(PYTHON) -m liagm.cli layout $(notdir $*) --out $@

build/%.spice: $(VENV)/.done $(SOURCES) templates/$$(notdir $$*).spice.j2
	$(PYTHON) -m liagm.cli render $(notdir $*) --out $@

# -----------------------------------------------------------------------------
# gm/ID tables
# -----------------------------------------------------------------------------
tables: $(TABLES)

$(TABLES): $(VENV)/.done liagm/kit.py liagm/tables.py liagm/ngspice.py
	$(PYTHON) -m liagm.cli tables --jobs $(JOBS) --out $(dir $@)
	touch $@

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
check: cells
	$(PYTHON) -m liagm.cli check-layout build/ra_pair/ra_pair.gds ra_pair

# SIGNOFF OPEN exits 0 while every failure is on signoff/pending; the list is
# printed either way.
signoff: cells
	signoff run signoff/ra_cl.toml; rc=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$rc

test: cells tables
	$(PYTHON) -m pytest -q
	$(MAKE) --no-print-directory check
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
