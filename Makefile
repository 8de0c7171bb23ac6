# SLOTA: integrator's entry points

CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
RANGE ?= fast
Q ?= 20f
CAL ?=
BLH ?= 1
LEAK ?= 1n
CDET ?= 1p
VIEW ?= schematic
ALLOW_OUTSIDE ?= 0

PYTHON ?= python3
PYTHON_EXE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH_ARGS := --corner $(CORNER) --vdd $(VDD) --temp $(TEMP) --range $(RANGE) \
	--blh='$(BLH)' --leak='$(LEAK)' --cdet='$(CDET)' $(if $(CAL),--cal='$(CAL)') \
	$(if $(filter extracted,$(VIEW)),--extracted) $(if $(filter 1,$(ALLOW_OUTSIDE)),--outside-range)
# Q's default gives way to CAL, while a Q given with CAL goes on and is refused by slota.bench
TRAN_CHARGE := $(if $(and $(CAL),$(filter file,$(origin Q))),,--q='$(Q)')

# crossings of the specification's ranges, outside CI
CROSSING_CONFIG := benches/crossings.toml
CROSSINGS := ff_lowvdd_hot ss_lowrc_cold ff_highrc_hot
CROSSING_BENCHES := op pulse_fast pulse_slow linearity undershoot csa_loop shaper_loop \
	noise_fast noise_slow range_switch startup
CROSSING_FIGURES := '^op\.(a_v|vgf_v|core_v|margin_)' '^pulse_.*\.(tpeak|gain_mv_fc|undershoot)' \
	'^linearity\.inl' '^undershoot\.undershoot' '_loop\.(pm|ugf)' '^noise_.*\.enc' \
	'^range_switch\.(settle_us|excursion_mv|peak_error_pct)' '^startup\.settle_us'

.PHONY: all tran noise test pytest signoff layout layout-png crossings pex model rate linearity supply \
	overload leakage datasheet clean

all: test

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir --upgrade pip
	$(PY) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# a pulse of Q or of a CAL step in volts, or the noise, at BLH=0|1 and the detector's LEAK and CDET
tran: $(VENV)/ready
	$(PY) -m slota.bench tran $(BENCH_ARGS) $(TRAN_CHARGE)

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

# each bench once at each crossing, one signoff sim a run, the three crossings side by side
# signoff sim exits 1 on any row not met, so its status is not used. Missed rows go in the table,
# and a run that prints no figures fails the target through slota.crossings. The op bench reads
# device parameters by name, so it runs on the schematic core.
crossings: $(VENV)/ready
	@rm -rf build/crossings && mkdir -p build/crossings
	@for corner in $(CROSSINGS); do ( for bench in $(CROSSING_BENCHES); do \
	  view=; [ $$bench = op ] && view=--schematic; \
	  echo "signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner $$view"; \
	  signoff sim $(CROSSING_CONFIG) $$bench --corner $$corner --samples 0 -j 2 $$view \
	    --out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1; \
	done ) & done; wait
	@$(PY) -m slota.crossings build/crossings --config $(CROSSING_CONFIG) \
	  $(addprefix --bench ,$(CROSSING_BENCHES)) $(addprefix --corner ,$(CROSSINGS)) \
	  $(addprefix --figure ,$(CROSSING_FIGURES)) > build/crossings/table.md; \
	status=$$?; cat build/crossings/table.md; exit $$status

# the drawn core signed off alone, extracted, and simulated in the channel
# signoff run exits 0 on SIGNOFF OPEN, so its last line must say SIGNOFF PASS.
pex: $(VENV)/ready layout
	@mkdir -p build/pex
	signoff run signoff/csa_core.toml -j 2 | tee build/pex/signoff.log
	@tail -n 1 build/pex/signoff.log | grep -q '^SIGNOFF PASS'
	signoff extract signoff/csa_core.toml csa_core
	@echo "make tran VIEW=extracted: $(CORNER), $(VDD) V, $(TEMP) C, $(RANGE) range, $(Q)C"
	@$(MAKE) --no-print-directory tran VIEW=extracted
	@echo "make noise VIEW=extracted: $(CORNER), $(VDD) V, $(TEMP) C, $(RANGE) range"
	@$(MAKE) --no-print-directory noise VIEW=extracted

# the Verilog-A model fitted to block runs on the extracted core; CORNER is a sign-off corner or a
# process, and VDD and TEMP override it only when given
MODEL_ARGS := --corner $(CORNER) $(if $(filter command line environment,$(origin VDD)),--vdd $(VDD)) \
	$(if $(filter command line environment,$(origin TEMP)),--temp $(TEMP))

model: $(VENV)/ready layout
	signoff extract signoff/csa_core.toml csa_core
	OPENBLAS_NUM_THREADS=1 $(PY) -m slota.model fit $(MODEL_ARGS)

# datasheet records and plots; the sweeps run at most two simulations at once
.PHONY: enc-cdet pulses record-signoff

enc-cdet: $(VENV)/ready layout
	$(PY) -m slota.enc_cdet

pulses: $(VENV)/ready layout
	$(PY) -m slota.pulses

# the figures of the last whole signoff run of the channel, with its commit and verdict
record-signoff: $(VENV)/ready
	$(PY) -m slota.datasheet record-signoff

# from the committed records only
datasheet: $(VENV)/ready
	$(PY) -m slota.datasheet build

# records on the model, refitted from block runs on the extracted core first; rate at CORNER,
# linearity at every sign-off corner beside the transistors' linearity bench
rate: $(VENV)/ready layout
	signoff extract signoff/csa_core.toml csa_core
	OPENBLAS_NUM_THREADS=1 $(PY) -m slota.rate $(MODEL_ARGS)

linearity: $(VENV)/ready layout
	signoff extract signoff/csa_core.toml csa_core
	OPENBLAS_NUM_THREADS=1 $(PY) -m slota.linearity_record

# VDD to OUT at every sign-off corner, both ranges and BLH levels, with the VDD noise for +10% ENC
supply: $(VENV)/ready layout
	OPENBLAS_NUM_THREADS=1 $(PY) -m slota.supply record

# OUT's recovery after 400 fC and 2 pC at tt, slow_cold and fast_hot, both ranges, BLH high
overload: $(VENV)/ready layout
	OPENBLAS_NUM_THREADS=1 $(PY) -m slota.overload record

# the 20 fC pulse from 0 to 20 nA of leakage at every sign-off corner, both ranges, BLH high and low
leakage: $(VENV)/ready layout
	$(PY) -m slota.leakage

clean:
	rm -rf build $(VENV)
