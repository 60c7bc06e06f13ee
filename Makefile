# ============================================================================
# Makefile  fenland-delta build, benches, tests and sign-off
# ============================================================================
CONFIG  ?= signoff/modulator.toml
BENCH   ?= loop1
CORNER  ?= tt
VIN     ?= 0.25
PYTHON  ?= python3

.PHONY: setup restart tables sim modulator test signoff check crossings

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

build/restart/psp103_restart.osdi: restart/restart.c
	mkdir -p $(@D)
	$(CC) -std=c11 -O2 -Wall -Wextra -Werror -fPIC -shared -o $@ $< -ldl

build/restart/r3_cmc_restart.osdi: restart/restart.c
	mkdir -p $(@D)
	$(CC) -std=c11 -O2 -Wall -Wextra -Werror -fPIC -shared \
	    -DKIT_NAME='"r3_cmc"' -DKIT_FILE='"r3_cmc.osdi"' \
	    -DKIT_ENV='"FENLAND_KIT_OSDI_R3"' -DKIT_TAG='"restart r3_cmc"' \
	    -o $@ $< -ldl -lm

tables:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

# ----------------------------------------------------------------------------
# One bench at one corner
# ----------------------------------------------------------------------------
sim: restart
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

modulator: restart
	signoff sim $(CONFIG) modulator --corner $(CORNER) --at vin_fs=$(VIN)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: restart
	PYTHON_EXE=$(KLAYOUT_PYTHON) $(PYTHON) -m pytest -q tests

# Every configuration is run, and the first failure is reported at the end
signoff: restart layout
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

.PHONY: layout

layout:
	PYTHON_EXE=$(KLAYOUT_PYTHON) $(PYTHON) layout/ota1.py build/gds/ota1.gds

# ----------------------------------------------------------------------------
# Crossings outside CI, each block's shortest bench
# ----------------------------------------------------------------------------
CROSSINGS = fast_hot_low fast_cold_high slow_cold_bcs slow_hot_bcs fast_hot_wcs

crossings:
	for corner in $(CROSSINGS); do \
	    for bench in clocks comparator switches vcmi; do \
	        signoff sim benches/crossings.toml $$bench --corner $$corner || exit 1; \
	    done; \
	    for bench in loop1 loop2; do \
	        signoff sim benches/crossings.toml $$bench --corner $$corner --at phase=1,2 || exit 1; \
	    done; \
	done
