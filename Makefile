# Masvif: `make` simulates the whole converter at typical; `make test` is CI.

SIGNOFF ?= signoff

.PHONY: sim test unit signoff pending corner layout clean

sim:
	python3 benches/convert.py

# gdstk comes from PyPI; the kit's Python (PYTHON_EXE) has KLayout but no gdstk,
# so the plain python3 draws, and installs gdstk first on a clean machine.
layout:
	@python3 -c "import gdstk" 2>/dev/null || python3 -m pip install -q --disable-pip-version-check gdstk
	python3 layout/core.py build/gds layout

unit:
	python3 -m pytest -q tests

signoff:
	$(SIGNOFF) run signoff/masvif.toml

pending:
	@echo "--- signoff/pending: open items, printed on every run"
	@cat signoff/pending

# one bench at one corner while designing, e.g. make corner BENCH=wake CORNER=slow
corner:
	$(SIGNOFF) sim signoff/masvif.toml $(BENCH) --corner $(or $(CORNER),tt)

test:
	@start=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	echo "elapsed $$(( $$(date +%s) - start )) s"; \
	exit $$status

clean:
	rm -rf build
