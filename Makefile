# grove-quadra
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup loop qvco unit test plots clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt

# Run the transistor loop at the typical corner
loop: setup
	signoff sim signoff/qpll.toml loop --corner tt

qvco: setup
	signoff sim signoff/qpll.toml qvco --corner tt

unit: setup
	$(PYTHON) -m pytest -v tests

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

plots: setup
	$(PYTHON) tools/plots.py --tuning build/signoff/qpll.sim.qvco/spec/qvco/tt/tuning.csv doc/tuning.png
	$(PYTHON) tools/plots.py --settling build/signoff/qpll.sim.loop/spec/loop/tt/phase_errors.csv doc/lock.png

clean:
	rm -rf build
