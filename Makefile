CONFIG := signoff/modulator.toml
PYTHON ?= python3
# the Python that has the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: test modulator signoff budget layout plot amp-signoff

test:
	$(PYTHON) -m pytest -q tests

# Whole modulator at the typical corner, 0.2 V DC input: density and power
modulator:
	signoff sim $(CONFIG) modulator --corner tt

budget:
	$(PYTHON) -m model.budget

signoff:
	signoff run $(CONFIG)
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending

# Amp and bootswitch GDS in build/layout
layout:
	$(LAYOUT_PYTHON) layout/amp.py build/layout

plot: layout
	klayout -zz -r layout/plot.py

# DRC, LVS, the planted layout fault and the amp's row
amp-signoff: layout
	signoff run signoff/amp.toml
