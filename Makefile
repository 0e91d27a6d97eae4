# -----------------------------------------------------------------------------
# Makefile : glostrobe benches, loop runs and tests
# -----------------------------------------------------------------------------
CORNER    ?= tt
NDIV      ?= 16
BENCH     ?= pfd
PYTHON    ?= python3
BIST_STEP ?= 2.5

.PHONY: loop ring isf model bands logic bench test plots gds layout

loop:
	$(PYTHON) benches/loop.py --corner $(CORNER) --ndiv $(NDIV) --whole

ring:
	$(PYTHON) benches/ring.py --corner $(CORNER)

isf:
	$(PYTHON) benches/isf.py --corner $(CORNER)
	$(PYTHON) doc/plots/isf.py $(CORNER)
	$(PYTHON) doc/plots/phase_noise.py $(CORNER)

bands:
	$(PYTHON) tests/cases/bands.py tt ss ff

# Nominal lock point at tt that the phases bench's mismatch samples run at
.PHONY: phases_lock
phases_lock:
	$(PYTHON) benches/phases_lock.py tt

model:
	$(PYTHON) benches/model.py --corner $(CORNER) $(if $(N),--ndiv $(N))

logic:
	$(PYTHON) benches/logic.py

.PHONY: flow
flow:
	$(PYTHON) benches/flow.py

bench:
	$(PYTHON) -m glostrobe.bench $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests
	@echo "--- signoff/pending"
	@cat signoff/pending
	$(MAKE) gds
	signoff run signoff/ring.toml
	signoff run signoff/glostrobe.toml

plots:
	$(PYTHON) doc/plots/lock_transient.py

# Monitor sweep with make's own -j as its worker count, 4 without one
.PHONY: bist
bist: JOBS = $(or $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS))),4)
bist:
	$(PYTHON) benches/monitor.py --sweep --corner $(CORNER) -j $(JOBS) --step $(BIST_STEP)
	$(PYTHON) doc/plots/monitor_transfer.py $(CORNER)

gds:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name the Python that has the klayout module"; exit 1; }
	$(PYTHON_EXE) layout/ring.py

layout:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name the Python that has the klayout module"; exit 1; }
	$(PYTHON_EXE) layout/ring.py --png
	signoff extract signoff/ring.toml ring
	$(PYTHON) benches/ring.py --corner $(CORNER)

.PHONY: datasheet
datasheet:
	$(PYTHON) doc/datasheet.py
