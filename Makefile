# SLOTA: integrator's entry points

CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
RANGE ?= fast
Q ?= 20f

PYTHON ?= python3
PYTHON_EXE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH_ARGS := --corner $(CORNER) --vdd $(VDD) --temp $(TEMP) --range $(RANGE)

.PHONY: all tran noise test pytest signoff layout layout-png pex model rate linearity datasheet clean

all: test

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir --upgrade pip
	$(PY) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

tran: $(VENV)/ready
	$(PY) -m slota.bench tran $(BENCH_ARGS) --q $(Q)

noise: $(VENV)/ready
	$(PY) -m slota.bench noise $(BENCH_ARGS)

pytest: $(VENV)/ready
	$(PY) -m pytest -q tests

# every configuration in signoff/ is run whole; only SIGNOFF PASS is signed off
signoff: $(VENV)/ready layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

# the drawn core; the GDS is built, never committed
layout:
	$(PYTHON_EXE) layout/csa_core.py build/layout/csa_core.gds

layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/csa_core.gds doc/csa_core_layout.png 800

# parts not built yet, listed in signoff/pending
pex model rate linearity datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 1

clean:
	rm -rf build $(VENV)
