# grove-quadra
BASE_PYTHON ?= python3
VENV ?= build/venv
TESTS ?= tests
PYTHON := $(abspath $(VENV))/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OSDI := build/osdi/step_bound.osdi

# Put the venv first so that the benches' python3 commands run in it
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: setup loop qvco logic unit test plots crossings clean

setup: $(VENV)/installed $(OSDI)

# Create the venv and install the pinned packages
# Debian's python3 has no ensurepip until python3-venv is installed, and a
# failed try leaves a venv without pip behind, so it is removed first.
$(VENV)/installed: requirements.txt
	@if ! $(VENV)/bin/python -m pip --version >/dev/null 2>&1; then \
	  rm -rf $(VENV); \
	  echo "== creating $(VENV) with $$(command -v $(BASE_PYTHON))"; \
	  if ! $(BASE_PYTHON) -m venv $(VENV); then \
	    rm -rf $(VENV); \
	    echo "== installing python3-venv"; \
	    apt-get update -qq && apt-get install -y -qq python3-venv && $(BASE_PYTHON) -m venv $(VENV); \
	  fi; \
	fi
	@echo "== installing requirements.txt into $(VENV)"
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	$(PYTHON) -c "import numpy, matplotlib, pytest; print('numpy', numpy.__version__, 'matplotlib', matplotlib.__version__, 'pytest', pytest.__version__)"
	@touch $@

# Compile the benches' step bound, which the sign-off loads in every ngspice run
build/osdi/%.osdi: benches/%.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Run the transistor loop at the typical corner
loop: setup
	signoff sim signoff/qpll.toml loop --corner tt

qvco: setup
	signoff sim signoff/qpll.toml qvco --corner tt

# Run the logic bench and the reset test
logic: setup
	python3 benches/logic_run.py
	python3 benches/logic_reset_run.py

# Run the unit tests
# pytest exits with 5 when it collects nothing, which must fail too.
unit: setup
	@$(PYTHON) -m pytest -v $(TESTS); status=$$?; \
	if [ $$status -eq 5 ]; then echo "unit: no tests were collected" >&2; fi; \
	exit $$status

# Run unit tests, then every sign-off configuration whole
test: unit
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# Draw the plots from the last sign-off run
# The lock plot shows the transistor run at tt and the settling runs of the two-run scheme at
# ss_hot and ff_cold. After signoff sim runs instead, point RESULTS at build/signoff/qpll.sim.loop
# for the lock plot, or give TUNING.
RESULTS ?= build/signoff/qpll
TUNING ?= $(RESULTS)/spec/qvco/tt/tuning.csv
LOOP_RUNS ?= $(RESULTS)/spec/loop

plots: setup
	$(PYTHON) tools/plots.py --tuning $(TUNING) doc/tuning.png
	$(PYTHON) tools/plots.py --lock doc/lock.png "tt transistor run=$(LOOP_RUNS)/tt/loop/phase_errors.csv" \
	  "ss_hot settling run=$(LOOP_RUNS)/ss_hot/settle/phase_errors.csv" \
	  "ff_cold settling run=$(LOOP_RUNS)/ff_cold/settle/phase_errors.csv"
	cp $(RESULTS)/spec/model/ss_hot/noise/phase_noise.png doc/phase_noise.png

# Run each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold,ff_hot_low,tt_rwcs_cbcs
CROSSING_BENCHES := pump vtune_mon divider gate seqflop

crossings: setup
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench at $(CROSSINGS)"; \
	  signoff sim crossings/qpll_crossings.toml $$bench --corner $(CROSSINGS) \
	    --out build/crossings/$$bench 2>&1 | tee build/crossings/$$bench.log; \
	done

clean:
	rm -rf build
