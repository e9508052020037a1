# Masvif: `make` simulates the whole converter at typical; `make test` is CI.

SIGNOFF ?= signoff

.PHONY: sim test unit signoff pending corner model clean

sim:
	python3 benches/convert.py

unit:
	python3 -m pytest -q tests

signoff:
	$(SIGNOFF) run signoff/masvif.toml

pending:
	@echo "--- signoff/pending: open items, printed on every run"
	@cat signoff/pending

# turn-map figures of the chosen design constants
model:
	python3 -m model.choose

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
