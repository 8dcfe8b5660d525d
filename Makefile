# =============================================================================
# Makefile  build, size, check, test and sign off ra_cl
# =============================================================================
PYTHON_BOOT ?= $(shell command -v python3.11 || command -v python3)
VENV     := .venv
PYTHON   := $(VENV)/bin/python
CELLS    := ra_pair ra_mirror ra_mim ra_res ra_nvt
GDS      := $(foreach c,$(CELLS),build/$(c)/$(c).gds)
NETLISTS := $(foreach c,$(CELLS),build/$(c)/$(c).spice)
SOURCES  := $(wildcard liagm/*.py liagm/layout/*.py) specs/cells.toml
TABLES   := build/tables/.done
RA_CL    := build/ra_cl/sizing.json
RA_CL_GDS := build/ra_cl.gds
RA_CL_PEX := build/ra_cl/ra_cl.pex.spice
REFINED  := specs/ra_cl.refined.json
VICM     := build/ra_cl/vicm_tolerance.md
STARTUP  := build/ra_cl/startup.md
BENCHES  := $(wildcard benches/*.sp) benches/operating_point.inc $(wildcard liagm/bench/*.py)
SIZING   := $(wildcard liagm/sizing/*.py) $(wildcard liagm/layout/*.py) \
            liagm/tables.py liagm/kit.py liagm/ngspice.py \
            specs/ra_cl.toml templates/ra_cl.spice.j2 tests/cases/op_known_misses.toml
JOBS     ?= $(shell nproc)

.PHONY: all cells tables ra_cl layout extract refine refine-check bench vicm-tolerance startup check signoff test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: check signoff

# -----------------------------------------------------------------------------
# Environment
# -----------------------------------------------------------------------------
$(VENV)/.done: pyproject.toml
	$(PYTHON_BOOT) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test,check,plot,size]'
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
# ra_cl: first pass, netlist, DC at the PVT points, .op check
# -----------------------------------------------------------------------------
ra_cl: $(RA_CL)

$(RA_CL): $(VENV)/.done $(TABLES) $(SIZING) $(REFINED)
	$(PYTHON) -m liagm.cli size specs/ra_cl.toml --vdd 1.2 --beta 0.33 --cload 1p --jobs $(JOBS) \
	    --refined $(REFINED)

# -----------------------------------------------------------------------------
# ra_cl: layout from the sizing, extraction, merged netlist for the benches
# -----------------------------------------------------------------------------
layout: $(RA_CL_GDS)

$(RA_CL_GDS): $(RA_CL) $(SOURCES)
	$(PYTHON) -m liagm.cli layout build/ra_cl --out $@

# Magic writes one device per finger, which the benches can't afford;
# liagm pex merges parallel fingers and keeps every wiring capacitor. The
# empty merged_ra_cl makes signoff extract write Magic's own netlist.
define EXTRACT_RA_CL
	signoff extract signoff/ra_cl.toml ra_cl -D merged_ra_cl=
	$(PYTHON) -m liagm.cli pex build/extracted/ra_cl.spice --out $(RA_CL_PEX)
endef

$(RA_CL_PEX): $(RA_CL_GDS) liagm/pex.py signoff/ra_cl.toml
	$(EXTRACT_RA_CL)

# Every step again, whatever the timestamps: the fault builds use this.
extract:
	$(PYTHON) -m liagm.cli render build/ra_cl
	$(PYTHON) -m liagm.cli layout build/ra_cl --out $(RA_CL_GDS)
	$(EXTRACT_RA_CL)

# -----------------------------------------------------------------------------
# Refine: COBYLA against bench runs at the worst points, and its check
# -----------------------------------------------------------------------------
# The refine takes 25 to 28 minutes on 8 cores, so its point is committed and
# CI only checks that the build reproduces the figures it recorded.
refine: $(VENV)/.done $(TABLES)
	$(PYTHON) -m liagm.cli refine specs/ra_cl.toml --out $(REFINED) --jobs $(JOBS)

refine-check: $(RA_CL)
	$(PYTHON) -m liagm.cli refine-check $(REFINED) build/ra_cl --jobs $(JOBS)

# -----------------------------------------------------------------------------
# Characterisation over the PVT grid and mismatch
# -----------------------------------------------------------------------------
# 175 runs; the 27 swing sweeps take most of its time, about 14 minutes at
# three jobs, so CI leaves it to the engineer.
bench: $(RA_CL)
	$(PYTHON) -m liagm.cli bench build/ra_cl --corners tt,ss,ff --temps -40,27,125 \
	    --vdd 1.08,1.2,1.32 --mc 40 --seed 7 --jobs $(JOBS)

# -----------------------------------------------------------------------------
# Input CM tolerance: window, replica offset, ol and step at its ends
# -----------------------------------------------------------------------------
vicm-tolerance: $(VICM)

$(VICM): $(RA_CL) $(BENCHES) signoff/ra_cl.limits.toml
	$(PYTHON) -m liagm.cli vicm build/ra_cl --jobs $(JOBS)

# -----------------------------------------------------------------------------
# Start-up: power-up from 0 V and CM recovery after a kick
# -----------------------------------------------------------------------------
startup: $(STARTUP)

$(STARTUP): $(RA_CL) $(BENCHES) signoff/ra_cl.limits.toml
	$(PYTHON) -m liagm.cli startup build/ra_cl --jobs $(JOBS)

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
check: cells $(RA_CL)
	$(PYTHON) -m liagm.cli check-layout build/ra_pair/ra_pair.gds ra_pair
	$(PYTHON) -m liagm.cli opcheck build/ra_cl

# SIGNOFF OPEN exits 0 while every failure is on signoff/pending; the list is
# printed either way.
signoff: cells $(RA_CL) $(RA_CL_PEX)
	signoff run signoff/ra_cl.toml; rc=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$rc

test: cells tables $(RA_CL) $(RA_CL_PEX)
	$(PYTHON) -m pytest -q -rxX
	$(MAKE) --no-print-directory check
	$(MAKE) --no-print-directory refine-check
	$(MAKE) --no-print-directory vicm-tolerance
	$(MAKE) --no-print-directory startup
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
