# puttick

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/puttick.toml
CORNERS := tt ss ff

.PHONY: all lock test signoff tables speed osc-plot clean

all: test

# Python environment
$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# The loop bench at one corner and divide ratio, its figures and the
# lock-transient plot (make lock N=10 CORNER=ff). The bench runs outside
# signoff, which would hold its log until the end, so that the calibration
# and the loop's progress print as they come.
N ?= 16
CORNER ?= tt
LOCK_PNG = $(if $(filter 16-tt,$(N)-$(CORNER)),doc/lock_transient.png,doc/lock_n$(N)_$(CORNER).png)

lock: $(VENV)/ready
	$(PY) benches/model.py --loop --corner $(CORNER) --n $(N)
	$(PY) scripts/plot_lock.py build/work/loop/n$(N)/$(CORNER)/fitted $(LOCK_PNG) \
	  --title "Lock through the preset tap, N = $(N), $(CORNER) (loop bench, fitted ring)"

test: $(VENV)/ready
	$(PY) -m pytest -q tests

signoff: $(VENV)/ready
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run $(CONFIG)

# ngspice seconds of the last whole sign-off by bench, corner and fault, and
# the same in units of the reference deck timed before it (make reference, or
# make cost REFERENCE_SECONDS=8.1 for a run without one). It reads logs only,
# so it needs no Python environment.
REFERENCE_SECONDS ?=
.PHONY: cost
cost:
	$(PYTHON) scripts/cost.py build/signoff/puttick --reference build/reference.log \
	  $(if $(REFERENCE_SECONDS),--reference-seconds $(REFERENCE_SECONDS))

# The host's speed: CPU seconds of the reference deck, the median of three
# runs, to build/reference.log, which a sign-off does not empty
.PHONY: reference
reference:
	$(PYTHON) scripts/reference.py --out build/reference.log

# Device tables at every corner
tables: $(VENV)/ready
	for corner in $(CORNERS); do \
	  $(PY) scripts/device_tables.py --corner $$corner && \
	  $(PY) scripts/inverter_delay.py --corner $$corner || exit 1; \
	done

# Simulator speed on the ring alone
speed: $(VENV)/ready
	$(PY) scripts/sim_speed.py

# Tuning curves at tt
osc-plot: $(VENV)/ready
	$(PY) benches/osc.py --corner tt --plot doc/tuning_tt.png

# Each block's shortest bench at the corner crossings, outside CI. Every run's
# output and logs go to build/crossings, and a run that cannot run fails the target.
.PHONY: crossings
crossings: $(VENV)/ready
	PATH=$(abspath $(VENV))/bin:$$PATH $(PY) scripts/crossings.py

# Block benches that no row reads, at every corner, for the datasheet
BLOCKS := r2c obuf bias lpf cp reg_step tap_step
.PHONY: blocks
blocks: $(VENV)/ready
	for corner in $(CORNERS); do \
	  for bench in $(BLOCKS); do \
	    PATH=$(abspath $(VENV))/bin:$$PATH signoff sim benches/blocks.toml $$bench --corner $$corner \
	      --out build/blocks/$$bench/$$corner || exit 1; \
	  done; \
	done

# Logic testbenches on Icarus and Verilator, with their progress
.PHONY: logic
logic: $(VENV)/ready
	$(PY) benches/logic.py

# The logic through the kit's stock OpenROAD flow in build/flow, and its figures
.PHONY: flow
flow: $(VENV)/ready
	$(PY) benches/flow.py --out build/flow

# Every bench at tt, ss and ff with every local net's wire load doubled to
# 0.3 fF, in one signoff sim so that its runs share the machine as a whole
# sign-off's do. Runs go to build/wireload/run, with the commit they ran on;
# make wireload-report then writes the tables of doc/wire_loads.rst from them
# and from the whole sign-off in build/signoff/puttick (or BASE=), which
# BASE_NAME names (make wireload-report BASE_NAME="whole run of abc1234").
WIRE_OUT := build/wireload/run
BASE ?= build/signoff/puttick
BASE_NAME ?= the whole sign-off in $(BASE)
.PHONY: wireload wireload-report
wireload: $(VENV)/ready
	PATH=$(abspath $(VENV))/bin:$$PATH $(PY) scripts/wireload.py run --out $(WIRE_OUT)
	$(MAKE) wireload-report

wireload-report: $(VENV)/ready
	$(PY) scripts/wireload.py report --base $(BASE) --wire $(WIRE_OUT) --doc doc/wire_loads.rst \
	  --base-name "$(BASE_NAME)"

# The datasheet's and the README's tables of results from the whole sign-off in
# BASE, with the 0.3 fF column from doc/wire_loads.rst
# (make datasheet BASE_NAME="whole run of abc1234 (...)")
.PHONY: datasheet
datasheet: $(VENV)/ready
	$(PY) scripts/datasheet.py report --base $(BASE) --base-name "$(BASE_NAME)" \
	  --doc doc/datasheet.rst --readme README.md

clean:
	rm -rf build

# Jitter by source at ss, and the phase-noise plot of that run (model from the ISF and .noise)
.PHONY: noise
noise: $(VENV)/ready
	$(PY) model/noise.py --corner ss --plot doc/phase_noise.png \
	  --run-name "make noise, $$(date -u +%Y-%m-%d\ %H:%M) UTC"

# The loop at tt on transistors with the reference stopped and returned, the
# watchdog co-simulated from its RTL, and the plot of the released run
.PHONY: holdover
holdover: $(VENV)/ready
	$(PY) benches/holdover.py --corner tt --plot doc/holdover.png \
	  --run-name "make holdover, $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes'), $$(date -u +%Y-%m-%d\ %H:%M) UTC"
