# Masvif: `make` simulates the whole converter at typical; `make test` is CI.

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS ?= $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NPROC := $(shell nproc)

.PHONY: sim deps test unit layout signoff pending corner crossings model clean rules plots logic flow

# the whole circuit at tt, then full conversions on the calibrated model, and the same through the counter
sim: deps
	$(PYTHON) benches/convert.py
	$(PYTHON) -m model.convert
	$(PYTHON) benches/logic.py

# the Python packages that the project imports, installed from PyPI when missing
deps:
	@$(PYTHON) -c "import numpy, gdstk, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check numpy gdstk pytest || \
	  { echo "make: NumPy, gdstk and pytest are needed and could not be installed" >&2; exit 1; }

unit: deps
	$(PYTHON) -m pytest -q tests

# the drawn core into build/gds; gdstk comes from PyPI (the kit's KLayout Python has no gdstk)
layout: deps
	$(PYTHON) layout/core.py build/gds layout

# ---- Layout-rule margins and datasheet plots ----

DRAWN = cmp rslatch intcore

# latch-up distance (LU.b) and space beside wide metal on each drawn cell, as margins; signoff's DRC judges
rules: deps
	$(PYTHON) layout/rules.py $(DRAWN:%=build/gds/%.gds)

# the datasheet's plots into doc/; the wake plot reads a run of the wake bench at tt
plots: deps
	$(PYTHON) doc/plots.py build/signoff/masvif.sim.wake

# ----

# every configuration in signoff/ side by side; each prints its log, its exit status and its CPU time
signoff:
	@rm -rf build/ci; mkdir -p build/ci; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( /usr/bin/time -f "$$name: %U s user, %S s system, %e s elapsed" -o build/ci/$$name.time \
	      $(SIGNOFF) run $$config > build/ci/$$name.log 2>&1; echo $$? > build/ci/$$name.rc ) & \
	done; wait; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "=== signoff run $$config"; cat build/ci/$$name.log; \
	  [ "$$(cat build/ci/$$name.rc)" = 0 ] || status=1; \
	done; \
	echo "--- CPU time of each configuration (signoff and every simulation it ran)"; \
	cat build/ci/*.time; \
	exit $$status

pending:
	@echo "--- signoff/pending: open items, printed on every run"
	@cat signoff/pending

# turn-map figures of the chosen design constants
model: deps
	$(PYTHON) -m model.choose

# one bench at one corner while designing, e.g. make corner BENCH=wake CORNER=slow
corner:
	$(SIGNOFF) sim signoff/masvif.toml $(BENCH) --corner $(or $(CORNER),tt)

# the corner crossings, outside CI
crossings:
	$(SIGNOFF) run benches/crossings.toml

# CONTROL LOGIC
# Icarus benches of the control on the turn map's pulse trains, then the OpenROAD flow and OpenSTA;
# both write under build/
logic: deps
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) benches/flow.py

test:
	@start=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory layout || status=1; \
	$(MAKE) --no-print-directory rules || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	echo "elapsed $$(( $$(date +%s) - start )) s on $(NPROC) cores"; \
	exit $$status

clean:
	rm -rf build

# ---- Calibrated model ----
.PHONY: conversions params

# full conversions at 1.3, 1.4 and 1.5 V on the model, with the parameters of model/params_tt.json
conversions: deps
	$(PYTHON) -m model.convert

# model/params_tt.json from a fresh run of the model bench at tt
params:
	$(SIGNOFF) sim signoff/masvif.toml model --corner tt
	$(PYTHON) -m model.bench --save build/signoff/masvif.sim.model/spec/model/tt
