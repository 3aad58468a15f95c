# ---------------------------------------------------------------
# Makefile  build, tests and sign-off of the biquad macro
# ---------------------------------------------------------------
SHELL   := /bin/bash
CONFIG  := signoff/biquad.toml
CORNER  ?= tt
PYTHON  ?= python3
export TMPDIR ?= /tmp

include logic.mk

.PHONY: all build filter test signoff tracking powerup clean

all: build

build: logic

# ---------------------------------------------------------------
# Main job: the filter at typical
# ---------------------------------------------------------------
filter: build
	signoff sim $(CONFIG) bp_ac --corner $(CORNER)
	signoff sim $(CONFIG) br_ac --corner $(CORNER)

# ---------------------------------------------------------------
# Tests of the project's own measurement code and logic build
# ---------------------------------------------------------------
test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

# ---------------------------------------------------------------
# Runs kept outside CI
# ---------------------------------------------------------------
# y-to-x tracking of each conveyor at slow_cold and 1.08 V
tracking: build
	scripts/run_extra.sh benches/extra/ccii_tracking.sp slow_cold build/extra/tracking

# enable after an all-zero power-up
powerup: build
	scripts/run_extra.sh benches/extra/enable_powerup.sp tt build/extra/powerup

clean:
	rm -rf build
