# ============================================================================
# Makefile  fenland-delta build, benches, tests and sign-off
# ============================================================================
CONFIG  ?= signoff/modulator.toml
BENCH   ?= loop1
CORNER  ?= tt
VIN     ?= 0.25
PYTHON  ?= python3

.PHONY: setup restart tables sim modulator test signoff check crossings layout extract sizing

CC      ?= gcc
RESTART  = build/restart/psp103_restart.osdi build/restart/r3_cmc_restart.osdi

# ----------------------------------------------------------------------------
# Set-up, restart library and sizing tables
# ----------------------------------------------------------------------------
setup: restart
	$(PYTHON) -m pip install --quiet -r requirements.txt

# The restart libraries that the whole-circuit benches load in place of the
# kit's psp103.osdi and r3_cmc.osdi (restart/restart.c, fenland/spice.py)
restart: $(RESTART)

build/restart/psp103_restart.osdi: restart/restart.c restart/osdi.h
	mkdir -p $(@D)
	$(CC) -std=c11 -O2 -Wall -Wextra -Werror -fPIC -shared -o $@ $< -ldl

build/restart/r3_cmc_restart.osdi: restart/restart.c restart/osdi.h
	mkdir -p $(@D)
	$(CC) -std=c11 -O2 -Wall -Wextra -Werror -fPIC -shared \
	    -DKIT_NAME='"r3_cmc"' -DKIT_FILE='"r3_cmc.osdi"' \
	    -DKIT_ENV='"FENLAND_KIT_OSDI_R3"' -DKIT_TAG='"restart r3_cmc"' \
	    -o $@ $< -ldl -lm

tables:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py
	$(PYTHON) sizing/ota.py --tables

sizing:
	$(PYTHON) sizing/ota.py

# ----------------------------------------------------------------------------
# One bench at one corner
# ----------------------------------------------------------------------------
sim: restart extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

modulator: restart extract
	signoff sim $(CONFIG) modulator --corner $(CORNER) --at vin_fs=$(VIN)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: restart
	PYTHON_EXE=$(KLAYOUT_PYTHON) $(PYTHON) -m pytest -q tests

# Every configuration is run, and the first failure is reported at the end
signoff: restart extract
	status=0; \
	for config in signoff/modulator.toml signoff/ota1.toml; do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

check: test signoff

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# The kit's PCells run in KLayout's Python, gdstk in $(PYTHON)
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout:
	PYTHON_EXE=$(KLAYOUT_PYTHON) $(PYTHON) layout/ota1.py build/gds/ota1.gds

# The netlist that every bench simulates for ota1: Magic's extraction with
# the fingers of each device merged, which the configurations name
extract: layout
	signoff extract signoff/ota1.toml -D merged= ota1
	$(PYTHON) layout/merge.py build/extracted/ota1.spice build/merged/ota1.spice

# ----------------------------------------------------------------------------
# Crossings outside CI, each block's shortest bench
# ----------------------------------------------------------------------------
CROSSINGS = fast_hot_low fast_cold_high slow_cold_bcs slow_hot_bcs fast_hot_wcs

crossings: restart extract
	for corner in $(CROSSINGS); do \
	    for bench in clocks comparator switches vcmi; do \
	        signoff sim benches/crossings.toml $$bench --corner $$corner || exit 1; \
	    done; \
	    for bench in loop1 loop2; do \
	        signoff sim benches/crossings.toml $$bench --corner $$corner --at phase=1,2 || exit 1; \
	    done; \
	done

# ----------------------------------------------------------------------------
# Datasheet from the output folders of the last sign-off run
# ----------------------------------------------------------------------------
# The schematic runs give the datasheet its schematic column for the benches
# that hold ota1; the whole-circuit transients are run on the extracted ota1
# alone, because each takes minutes.
.PHONY: datasheet schematic-runs seeds

RUN_COMMIT     ?= $(shell git rev-parse --short HEAD)
RUN_DATE       ?= $(shell date -r build/signoff/modulator/report.json '+%-d %B %Y' 2>/dev/null)
SCHEMATIC_RUNS  = $(wildcard build/signoff/schematic.*)

datasheet:
	$(PYTHON) doc/datasheet.py --run build/signoff/modulator --run build/signoff/ota1 \
	    $(if $(SCHEMATIC_RUNS),--schematic $(SCHEMATIC_RUNS)) \
	    $(if $(wildcard build/signoff/seeds),--seeds build/signoff/seeds) \
	    --commit $(RUN_COMMIT) --date "$(RUN_DATE)" --out doc

# The model's SNDR at fast_hot for noise seeds 1 to 10; it exits non-zero
# while the row sndr misses, and its figures stay in build/signoff/seeds
seeds: restart extract
	signoff sim signoff/modulator.toml model --corner fast_hot --at seeds=10 \
	    --out build/signoff/seeds

# Both runs go ahead whatever the first gives; the target fails if either does
schematic-runs: restart extract
	status=0; \
	signoff sim signoff/modulator.toml loop1 slew noise settling model --schematic \
	    --out build/signoff/schematic.modulator || status=1; \
	signoff sim signoff/ota1.toml ota1_loop --schematic \
	    --out build/signoff/schematic.ota1 || status=1; \
	exit $$status
