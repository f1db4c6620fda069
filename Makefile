CONFIG := signoff/modulator.toml
PYTHON ?= python3
# the Python that has the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: test modulator trajectory-case signoff budget layout plot amp-signoff crossings model model-corners sweep-amplitude sweep-offset

# The mirror test reads the extracted amp, so the layout is drawn and extracted first
test: layout
	signoff extract signoff/amp.toml amp
	$(PYTHON) -m pytest -q tests

# Whole modulator at the typical corner, 0.2 V DC input: block runs, density, power, the model's
# agreement and trajectory
MODULATOR_RUN := build/modulator
modulator: layout
	signoff sim $(CONFIG) modulator --corner tt --out $(MODULATOR_RUN)

# The recorded trajectory that the model tests replay, from the tt run above
trajectory-case: modulator
	$(PYTHON) tests/cases/make_trajectory.py $(MODULATOR_RUN)/spec/modulator/tt --command "signoff sim $(CONFIG) modulator --corner tt"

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

# MODEL
# The model bench simulates its blocks at the corner, then runs the model: SNDR at -6 dBFS
model: layout
	signoff sim $(CONFIG) model --corner tt

MODEL_RUNS := build/model-corners
model-corners: layout
	signoff sim $(CONFIG) model --corner tt,slow_cold,fast_hot -j 3 --out $(MODEL_RUNS)

# SNDR against input level, -100 to 0 dBFS, from each corner's block runs
sweep-amplitude: model-corners
	$(PYTHON) -m model.sweep amplitude $(MODEL_RUNS)/spec/model/*/parameters.json --out doc/sweeps/amplitude.csv

# Comparator offset over +-3 sigma; 8.02 mV is the largest sigma of the comparator's mismatch
# runs (10 seeds at fast_hot, CI run)
COMPARATOR_SIGMA_MV := 8.02
sweep-offset: model-corners
	$(PYTHON) -m model.sweep offset $(MODEL_RUNS)/spec/model/*/parameters.json --sigma-mv $(COMPARATOR_SIGMA_MV) --out doc/sweeps/offset.csv

# Decimator words against the model, and its reset test, in Icarus
.PHONY: decimator
decimator:
	$(PYTHON) benches/decimator/run.py

# The decimator through ORFS on sky130hd, then its violations and slack at the slow and fast corners
.PHONY: flow
flow:
	$(PYTHON) flow/run.py
