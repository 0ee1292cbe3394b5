SIGNOFF ?= signoff
CONFIG := signoff/articl.toml
PYTHON ?= python3
CORNER ?= typical
BENCH ?= lane

.PHONY: setup lane bench test signoff plots crossed layout flow cells

setup:
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt

lane: layout
	$(SIGNOFF) sim $(CONFIG) lane --corner typical

# one bench at one corner, for example: make bench BENCH=demux CORNER=slow
bench: layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

# build/layout/sc_driver.gds and doc/sc_driver_layout.png
layout:
	$(PYTHON) layout/sc_driver.py

# the logic through the stock OpenROAD flow, routed and timed, into build/flow
flow:
	$(PYTHON) flow/bench.py build/flow

# cell and flop counts by block, from a synthesis with the hierarchy kept, into build/cells
cells:
	bash flow/cells.sh rtl build/cells

signoff: layout
	$(SIGNOFF) run $(CONFIG)

# after a finished `make signoff`
plots:
	$(PYTHON) doc/plots.py

# Outside CI: the shorter benches at the crossed corners of benches/crossed/crossed.toml,
# held_levels at the three fast crossings at 125 C, where signoff sim judges its rows too, and
# the interpolator and the clock gate at the twelve crossings of each sign-off corner's process
# with 1.71 and 1.89 V and -40 and 125 C.
# sc_driver_check carries the driver's estimated wire loads, so it runs on the schematic.
# Every step runs, and the target fails if any step did.
CROSSED := benches/crossed/crossed.toml
CROSSINGS := slow_cold,fast_hot,ss_rc_low,ff_rc_high

crossed: layout
	status=0; \
	$(SIGNOFF) sim $(CROSSED) channel slicer demux tx_path rx_clock_path clock_gate pi --corner $(CROSSINGS) -j 2 --out build/crossed/single || status=1; \
	$(SIGNOFF) sim $(CROSSED) sc_driver_check --schematic --corner $(CROSSINGS) -j 2 --out build/crossed/driver || status=1; \
	$(SIGNOFF) sim $(CROSSED) clock_receiver energy_blocks --corner $(CROSSINGS) -j 1 --out build/crossed/paired || status=1; \
	$(SIGNOFF) sim $(CROSSED) held_levels --corner fast_hot,fast_hot_high,fast_hot_rc_high -j 2 --out build/crossed/held || status=1; \
	$(SIGNOFF) sim signoff/articl.toml pi clock_gate --corner typical,slow,fast --at vdd=1.71,1.89 --at temp=-40,125 -j 2 --out build/crossed/supply || status=1; \
	exit $$status
