# Kaoli: make lock (whole loop on transistors, CORNER=tt|slow|fast), make test (CI)

CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/kaoli.toml

.PHONY: lock test unit osc soa swaps plots bench-% model hold budget layout datasheet clean

lock:
	$(SIM) lock --corner $(CORNER)

test: unit
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

unit:
	python3 -m pytest -q tests

osc soa:
	$(SIM) $@ --corner $(CORNER)

bench-%:
	$(SIM) $* --corner $(CORNER)

# the behavioural loop with each block swapped for its transistor cell in turn, tt, outside CI
swaps:
	python3 benches/swap.py

# small committed plots, redrawn from the typical corner's runs
plots:
	$(SIM) osc --corner tt && cp build/signoff/kaoli.sim.osc/spec/osc/tt/tuning.png docs/plots/tuning.png
	$(SIM) lock --corner tt && cp build/signoff/kaoli.sim.lock/spec/lock/tt/lock.png docs/plots/lock.png

model hold budget layout datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
