CONFIG := signoff/modulator.toml
PYTHON ?= python3
# the Python that has the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: test modulator signoff budget layout plot amp-signoff crossings

test:
	$(PYTHON) -m pytest -q tests

# Whole modulator at the typical corner, 0.2 V DC input: density and power
modulator: layout
	signoff sim $(CONFIG) modulator --corner tt

budget:
	$(PYTHON) -m model.budget

# The drawn amp first, then the whole modulator with the extracted amp in every bench
signoff: layout
	signoff run signoff/amp.toml
	signoff run $(CONFIG)
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending

# Block benches and one density run at the corners where the ranges cross, outside CI
CROSSINGS := fast_hot_low,slow_cold_rc_low,fast_hot_rc_high
crossings: layout
	signoff sim crossings/modulator.toml loop switch comparator phases dac_driver startup modulator --corner $(CROSSINGS) --samples 0 -j 6 --out build/crossings

# Amp and bootswitch GDS in build/layout
layout:
	$(LAYOUT_PYTHON) layout/amp.py build/layout

plot: layout
	klayout -zz -r layout/plot.py

# DRC, LVS, the planted layout fault and the amp's row
amp-signoff: layout
	signoff run signoff/amp.toml

# The decimator through ORFS on sky130hd, then its violations and slack at the slow and fast corners
.PHONY: flow
flow:
	$(PYTHON) flow/run.py
