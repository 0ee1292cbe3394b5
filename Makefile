SIGNOFF ?= signoff
CONFIG := signoff/articl.toml
PYTHON ?= python3
CORNER ?= typical
BENCH ?= lane

.PHONY: setup lane bench test signoff plots

setup:
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt

lane:
	$(SIGNOFF) sim $(CONFIG) lane --corner typical

# one bench at one corner, for example: make bench BENCH=demux CORNER=slow
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

# after a finished `make signoff`
plots:
	$(PYTHON) doc/plots.py
