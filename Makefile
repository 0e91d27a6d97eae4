# -----------------------------------------------------------------------------
# Makefile : glostrobe benches, loop runs and tests
# -----------------------------------------------------------------------------
CORNER ?= tt
NDIV   ?= 16
BENCH  ?= pfd
PYTHON ?= python3

.PHONY: loop ring bench test signoff plots

loop:
	$(PYTHON) benches/loop.py --corner $(CORNER) --ndiv $(NDIV) --whole

ring:
	$(PYTHON) benches/ring.py --corner $(CORNER)

.PHONY: isf
isf:
	$(PYTHON) benches/isf.py --corner $(CORNER)
	$(PYTHON) doc/plots/isf.py $(CORNER)
	$(PYTHON) doc/plots/phase_noise.py $(CORNER)

.PHONY: bands
bands:
	$(PYTHON) tests/cases/bands.py tt ss ff

.PHONY: model
model:
	$(PYTHON) benches/model.py --corner $(CORNER) $(if $(N),--ndiv $(N))

.PHONY: logic
logic:
	$(PYTHON) benches/logic.py

bench:
	$(PYTHON) -m glostrobe.bench $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests
	@echo "--- signoff/pending"
	@cat signoff/pending
	signoff run signoff/glostrobe.toml

plots:
	$(PYTHON) doc/plots/lock_transient.py
