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
RESTART  = build/restart/psp103_restart.osdi

# ----------------------------------------------------------------------------
# Set-up, restart library and sizing tables
# ----------------------------------------------------------------------------
setup: restart
	$(PYTHON) -m pip install --quiet -r requirements.txt

# The restart library that the whole-circuit benches load in place of the
# kit's psp103.osdi (restart/restart.c, fenland/spice.py)
restart: $(RESTART)

$(RESTART): restart/restart.c
	mkdir -p $(@D)
	$(CC) -std=c11 -O2 -Wall -Wextra -Werror -fPIC -shared -o $@ $< -ldl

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
	$(PYTHON) -m pytest -q tests

signoff: restart
	signoff run $(CONFIG)

check: test signoff

# ----------------------------------------------------------------------------
# Crossings outside CI, each block's shortest bench
# ----------------------------------------------------------------------------
CROSSINGS = fast_hot_low fast_cold_high slow_cold_bcs slow_hot_bcs fast_hot_wcs

crossings:
	for corner in $(CROSSINGS); do \
	    for bench in clocks comparator switches; do \
	        signoff sim benches/crossings.toml $$bench --corner $$corner || exit 1; \
	    done; \
	    for bench in loop1 loop2; do \
	        signoff sim benches/crossings.toml $$bench --corner $$corner --at phase=1,2 || exit 1; \
	    done; \
	done
