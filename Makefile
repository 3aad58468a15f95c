# ---------------------------------------------------------------
# Makefile  build, tests and sign-off of the biquad macro
# ---------------------------------------------------------------
SHELL   := /bin/bash
CONFIG  := signoff/biquad.toml
CORNER  ?= tt
export TMPDIR ?= /tmp

# The project's Python packages live in a virtual environment under
# build/, because a distribution's own Python refuses pip installs. Its
# bin folder comes first on PATH, so the benches' post scripts and the
# model bench find NumPy under signoff as well.
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

include logic.mk

.PHONY: all venv build start-values layout extract own-rules filter filter-mismatch test signoff counter-flow tracking responses powerup macro-powerup $(MACRO_POWERUP_RUNS) keeper-powerdown crossings $(CROSSING_RUNS) width model-temperature model-thd pictures clean

all: build

build: venv logic layout

# ---------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------
venv: $(VENV)/.installed

$(VENV)/.installed:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy==2.2.4 pytest==8.4.2 klayout==0.30.12
	touch $@

# ---------------------------------------------------------------
# Drawn cells
# ---------------------------------------------------------------
# Each layout/CELL.py writes build/gds/CELL*.gds from the project's
# root. GDS is built here and never committed.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
LAYOUT_SCRIPTS := $(filter-out %_png.py,$(wildcard layout/*.py))

layout: build/gds/.built

# The kit's PCell library writes a fixed file name under TMPDIR while it
# loads, so two layout builds at once (planted faults) each get a TMPDIR
# of their own.
build/gds/.built: $(LAYOUT_SCRIPTS)
	mkdir -p build/gds
	for script in $(LAYOUT_SCRIPTS); do \
	  scratch=$$(mktemp -d) && TMPDIR=$$scratch klayout -zz -r $$script; status=$$?; \
	  rm -rf $$scratch; [ $$status -eq 0 ] || exit 1; \
	done
	touch $@

# LU.b and wide-line spacing on every built GDS. An empty build/gds
# passes the pattern itself, which the script reports as missing.
own-rules: layout
	$(PYTHON) scripts/own_rules.py build/gds/*.gds

# ---------------------------------------------------------------
# Main job: the filter at typical
# ---------------------------------------------------------------
# Nominal devices only. The mismatch samples of the same benches run
# under filter-mismatch.
filter: build
	signoff sim $(CONFIG) bp_ac br_ac --corner $(CORNER) --samples 0 -j 2

filter-mismatch: build
	signoff sim $(CONFIG) bp_ac br_ac --corner $(CORNER) --samples 10

# ---------------------------------------------------------------
# Tests of the project's own measurement code and logic build
# ---------------------------------------------------------------
test: build own-rules
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

# ---------------------------------------------------------------
# Operating-point start values
# ---------------------------------------------------------------
# Rewrites benches/common/start_en_high.spice from the macro's operating
# point at tt; run it after a change of the cells and commit the result.
start-values: logic
	$(PYTHON) scripts/start_values.py

# ---------------------------------------------------------------
# Test sequencer through the stock OpenROAD flow
# ---------------------------------------------------------------
# The same script is the bench counter_flow. Here it works in
# build/flow, and under signoff in the bench's own run folder.
counter-flow:
	bash flow/run_flow.sh

# ---------------------------------------------------------------
# Runs kept outside CI
# ---------------------------------------------------------------
# They take the drawn cells from build/extracted, which signoff extract
# writes with the schematic's port order.
extract: layout
	signoff extract $(CONFIG)

# y-to-x tracking of each conveyor with its resistor on x, at
# slow_cold and at the crossings
EXTRA_CORNERS := slow_cold_1v32 fast_hot_1v08 fast_hot_wcs slow_cold_bcs

tracking: build extract
	for corner in slow_cold $(EXTRA_CORNERS); do \
	  scripts/run_extra.sh benches/extra/ccii_tracking.sp $$corner build/extra/tracking_$$corner || exit 1; \
	done

# four output responses for the datasheet, at the three corners
responses: build extract
	for corner in tt slow_cold fast_hot; do \
	  scripts/run_extra.sh benches/extra/responses.sp $$corner build/extra/responses_$$corner || exit 1; \
	done

# precharge of sum after an all-zero power-up, at the three corners
powerup: build extract
	for corner in tt slow_cold fast_hot; do \
	  scripts/run_extra.sh benches/extra/keeper_powerup.sp $$corner build/extra/powerup_$$corner || exit 1; \
	done

# whole macro from an all-zero supply ramp, en tied to the supply and en
# 20 us after the ramp, against the supply bench at the same corner.
# The power-up still runs when the supply bench stops, and its figures
# script then fails for want of the bench's current.
MACRO_POWERUP_RUNS := $(addprefix macro-powerup-,tt slow_cold fast_hot)

macro-powerup: $(MACRO_POWERUP_RUNS)

macro-powerup-%: build extract
	-scripts/run_extra.sh benches/supply.sp $* build/extra/pwr_supply_$*
	scripts/run_extra.sh benches/extra/macro_powerup.sp $* build/extra/pwr_macro_powerup_$* \
	  "$(PYTHON) benches/post/powerup.py build/extra/pwr_supply_$*"

# vref_keeper's supply current with en low, alone and in the macro
keeper-powerdown: build extract
	for corner in fast_hot tt slow_cold; do \
	  scripts/run_extra.sh benches/extra/keeper_powerdown.sp $$corner build/extra/pwr_keeper_powerdown_$$corner || exit 1; \
	done

# each block's shortest bench at the crossings of supply, temperature,
# transistors and passives
CROSSING_BENCHES := bp_ac br_ac ccii_char loop supply bias_start enable

CROSSING_RUNS := $(addprefix crossings-,$(EXTRA_CORNERS))

crossings: $(CROSSING_RUNS)

# one target for each corner, so that make -j4 runs the corners at once.
# Every bench runs, and the target fails at the end if any of them did.
crossings-%: build extract
	mkdir -p build/extra
	set -o pipefail; for bench in $(CROSSING_BENCHES); do \
	  post=; [ $$bench = enable ] && post="$(PYTHON) benches/post/settle.py --sum"; \
	  [ -f benches/post/$$bench.py ] && post="$(PYTHON) benches/post/$$bench.py"; \
	  echo "== $$bench $*"; \
	  scripts/run_extra.sh benches/$$bench.sp $* build/extra/crossings_$*/$$bench "$$post" || true; \
	done 2>&1 | tee build/extra/crossings_$*.log; \
	! grep -q "^run_extra: " build/extra/crossings_$*.log

# f0 with the rppd units 30 nm narrower at slow_cold and wider at fast_hot
width: build extract
	for case in "slow_cold 9.97u narrow" "fast_hot 10.03u wide"; do \
	  set -- $$case; dir=build/extra/width_$$3; mkdir -p $$dir/cells; \
	  sed "s/rppd w=10u/rppd w=$$2/" cells/biquad_core.spice > $$dir/cells/biquad_core.spice; \
	  grep -q "rppd w=$$2" $$dir/cells/biquad_core.spice || exit 1; \
	  echo "== bp_ac $$1 width $$2"; \
	  scripts/run_extra.sh benches/bp_ac.sp $$1 $$dir || exit 1; \
	done

# f0 and Q of the error model and of the filter from 0 C to 70 C at the
# typical process and supply, each temperature with its own conveyor
# parameters
MODEL_TEMPERATURES := 0,10,20,27,40,50,60,70

model-temperature: build
	signoff sim $(CONFIG) model --corner tt --at temp=$(MODEL_TEMPERATURES) -j 2 --out build/signoff/model_temperature

# THD of the error model at bp and lp over input level, at the three
# corners, from dc sweeps of each conveyor along its filter swing and
# from a tone of each at f0
MODEL_THD_CORNERS := tt slow_cold fast_hot

model-thd: build
	for corner in $(MODEL_THD_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out build/signoff/thd_model_$$corner || exit 1; \
	done
	mkdir -p build/model_thd
	set -o pipefail; $(PYTHON) model/thd.py $(addprefix build/signoff/thd_model_,$(MODEL_THD_CORNERS)) \
	  | tee build/model_thd/table.txt

clean:
	rm -rf build

# ---------------------------------------------------------------
# Pictures of the drawn cells
# ---------------------------------------------------------------
# Each layout/CELL_png.py writes doc/layout_CELL*.png from the built
# GDS. The pictures are committed, so remake them after a layout change.
LAYOUT_PICTURES := $(wildcard layout/*_png.py)

pictures: layout
	for script in $(LAYOUT_PICTURES); do \
	  scratch=$$(mktemp -d) && TMPDIR=$$scratch klayout -zz -r $$script; status=$$?; \
	  rm -rf $$scratch; [ $$status -eq 0 ] || exit 1; \
	done
