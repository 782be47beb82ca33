PYTHON ?= python3
CONFIG := signoff/figxtal.toml
CORNER ?= tt
BENCH ?= osc

.PHONY: deps build test run sim signoff results crossings clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build:
	signoff validate $(CONFIG)

test: deps
	$(PYTHON) -m pytest -q tests

run: deps
	bash tools/run_tt.sh

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

results:
	$(PYTHON) tools/results.py doc/results.md

crossings:
	bash tools/crossings.sh

clean:
	rm -rf build
