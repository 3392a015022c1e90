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

# Closed loop at tt, its figures and the lock-transient plot
lock: $(VENV)/ready
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(CONFIG) settle --corner tt
	$(PY) scripts/plot_lock.py build/signoff/puttick.sim.settle/spec/settle/tt doc/lock_transient.png \
	  --title "Closed loop from preset codes, tt (settle bench, fitted ring and dividers)"

test: $(VENV)/ready
	$(PY) -m pytest -q tests

signoff: $(VENV)/ready
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run $(CONFIG)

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

clean:
	rm -rf build
