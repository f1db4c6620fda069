CONFIG := signoff/modulator.toml
PYTHON ?= python3

.PHONY: test modulator signoff budget crossings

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

# Block benches and one density run at the corners where the ranges cross, outside CI
CROSSINGS := fast_hot_low,slow_cold_rc_low,fast_hot_rc_high
crossings:
	signoff sim crossings/modulator.toml loop switch startup modulator --corner $(CROSSINGS) --samples 0 -j 6 --out build/crossings
