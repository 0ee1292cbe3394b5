SIGNOFF ?= signoff
CONFIG := signoff/articl.toml
PYTHON ?= python3

.PHONY: setup lane channel demux test signoff

setup:
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt

lane:
	$(SIGNOFF) sim $(CONFIG) lane --corner typical

channel:
	$(SIGNOFF) sim $(CONFIG) channel --corner typical

demux:
	$(SIGNOFF) sim $(CONFIG) demux --corner typical

test:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)
