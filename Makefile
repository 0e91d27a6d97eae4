# -----------------------------------------------------------------------------
# Makefile : glostrobe benches, loop runs and tests
# -----------------------------------------------------------------------------
CORNER    ?= tt
NDIV      ?= 16
BENCH     ?= pfd
PYTHON    ?= python3
BIST_STEP ?= 2.5
PYTHON_EXE ?= python3

# Drawn ring and its extraction, which every bench that simulates the ring reads
RING_GDS       = build/layout/ring.gds
RING_EXTRACTED = build/extracted/ring.spice

.PHONY: loop ring isf model model_crossings bands crossings logic bench test plots gds layout

loop: $(RING_EXTRACTED)
	$(PYTHON) benches/loop.py --corner $(CORNER) --ndiv $(NDIV) --whole

ring: $(RING_EXTRACTED)
	$(PYTHON) benches/ring.py --corner $(CORNER)

isf: $(RING_EXTRACTED)
	$(PYTHON) benches/isf.py --corner $(CORNER)
	$(PYTHON) doc/plots/isf.py $(CORNER)
	$(PYTHON) doc/plots/phase_noise.py $(CORNER)

crossings: $(RING_EXTRACTED)
	$(PYTHON) benches/crossings.py

model_crossings: $(RING_EXTRACTED)
	$(PYTHON) benches/model_crossings.py

bands: $(RING_EXTRACTED)
	$(PYTHON) tests/cases/bands.py tt ss ff

# Nominal lock points that the phases bench's nominal runs and mismatch samples (tt) start at
.PHONY: phases_lock
phases_lock: $(RING_EXTRACTED)
	$(PYTHON) benches/phases_lock.py tt ss ff

# One mismatch sample's deskew, seed 1, with its transistor check of one decision pair
.PHONY: deskew
deskew: $(RING_EXTRACTED)
	mkdir -p build/deskew
	echo "# run: make deskew CORNER=$(CORNER), mismatch seed 1, commit $$(git rev-parse --short HEAD), extracted ring, other blocks schematic" > build/deskew/$(CORNER).log
	$(PYTHON) benches/phases.py --corner $(CORNER) --seed 1 --out build/deskew/$(CORNER) >> build/deskew/$(CORNER).log || { cat build/deskew/$(CORNER).log; exit 1; }
	cat build/deskew/$(CORNER).log
	$(PYTHON) doc/plots/deskew.py $(CORNER)

model: $(RING_EXTRACTED)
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
	$(PYTHON_EXE) layout/ring.py

$(RING_GDS): layout/ring.py spice/ring.sp
	$(PYTHON_EXE) layout/ring.py

$(RING_EXTRACTED): $(RING_GDS) spice/ring.sp signoff/ring.toml
	signoff extract signoff/ring.toml ring

layout:
	$(PYTHON_EXE) layout/ring.py --png
	signoff extract signoff/ring.toml ring
	$(PYTHON) benches/ring.py --corner $(CORNER)

.PHONY: datasheet
datasheet:
	$(PYTHON) doc/datasheet.py
