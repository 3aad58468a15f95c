# ---------------------------------------------------------------
# Makefile  build, tests and sign-off of the biquad macro
# ---------------------------------------------------------------
SHELL   := /bin/bash
CONFIG  := signoff/biquad.toml
CORNER  ?= tt
PYTHON  ?= python3
export TMPDIR ?= /tmp

include logic.mk

.PHONY: all build layout own-rules filter test signoff tracking powerup crossings clean

all: build

build: logic layout

# ---------------------------------------------------------------
# Drawn cells
# ---------------------------------------------------------------
# Each layout/CELL.py writes build/gds/CELL*.gds from the project's
# root. GDS is built here and never committed.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
LAYOUT_SCRIPTS := $(filter-out %_png.py,$(wildcard layout/*.py))

layout: build/gds/.built

build/gds/.built: $(LAYOUT_SCRIPTS)
	mkdir -p build/gds
	for script in $(LAYOUT_SCRIPTS); do klayout -zz -r $$script || exit 1; done
	touch $@

# LU.b and wide-line spacing on every built GDS. An empty build/gds
# passes the pattern itself, which the script reports as missing.
own-rules: layout
	$(PYTHON) scripts/own_rules.py build/gds/*.gds

# ---------------------------------------------------------------
# Main job: the filter at typical
# ---------------------------------------------------------------
filter: build
	signoff sim $(CONFIG) bp_ac --corner $(CORNER)
	signoff sim $(CONFIG) br_ac --corner $(CORNER)

# ---------------------------------------------------------------
# Tests of the project's own measurement code and logic build
# ---------------------------------------------------------------
test: build own-rules
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

# ---------------------------------------------------------------
# Runs kept outside CI
# ---------------------------------------------------------------
# y-to-x tracking of each conveyor at slow_cold and 1.08 V
tracking: build
	scripts/run_extra.sh benches/extra/ccii_tracking.sp slow_cold build/extra/tracking

# precharge of sum after an all-zero power-up, at the three corners
powerup: build
	for corner in tt slow_cold fast_hot; do \
	  scripts/run_extra.sh benches/extra/keeper_powerup.sp $$corner build/extra/powerup_$$corner || exit 1; \
	done

# f0 at the crossings of passive corners with temperature and supply
crossings: build
	for corner in fast_hot_wcs slow_cold_bcs; do \
	  scripts/run_extra.sh benches/bp_ac.sp $$corner build/extra/crossings_$$corner || exit 1; \
	done

clean:
	rm -rf build
