# Kaoli: make lock (whole loop on transistors, CORNER=tt|slow|fast), make test (CI), make model (parameter sets)

CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM := signoff sim signoff/kaoli.toml

# the Python environment (requirements.txt, pinned) and the behavioural models (OpenVAF), built
# here so that a fresh clone needs no set-up by hand; every bench and test runs with it on PATH
VENV := build/venv
ENV := $(VENV)/.requirements
OSDI := build/model
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: lock test unit models osc soa hold swaps plots bench-% agree model lock-cases logic budget layout datasheet clean

$(ENV): requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --no-cache-dir -q --disable-pip-version-check -r requirements.txt
	touch $@

models:
	$(MAKE) -C model osdi BUILD=$(CURDIR)/$(OSDI)

lock: $(ENV)
	$(SIM) lock --corner $(CORNER)

test: unit
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

unit: $(ENV) models
	python -m pytest -q tests

osc soa: $(ENV)
	$(SIM) $@ --corner $(CORNER)

bench-%: $(ENV)
	$(SIM) $* --corner $(CORNER)

# the model against the whole loop on transistors after a 30 ps step, outside CI (signoff/pending)
agree: $(ENV) models
	signoff sim signoff/agree/kaoli-agree.toml agree --corner $(CORNER) --out build/signoff/agree-$(CORNER)

# the behavioural loop with each block swapped for its transistor cell in turn, tt, outside CI
swaps: $(ENV) models
	python benches/swap.py

# small committed plots, redrawn from the typical corner's runs
plots: $(ENV)
	$(SIM) osc --corner tt && cp build/signoff/kaoli.sim.osc/spec/osc/tt/tuning.png docs/plots/tuning.png
	$(SIM) lock --corner tt && cp build/signoff/kaoli.sim.lock/spec/lock/tt/lock.png docs/plots/lock.png

hold: $(ENV)
	HOLD_SWEEP=1 $(SIM) hold --corner $(subst ff,fast,$(subst ss,slow,$(CORNER)))

# the loop model's parameter set at each corner, tests/cases/model_<corner>.json (naming its generator),
# from the model bench's block fits on the schematic; the model bench re-derives it in CI and prints
# param_drift_pct against the committed file (design review DR11); signoff sim exits 1 here on the rows
# it leaves unjudged (rj_ps, param_drift_pct), so the written file is what counts
MODEL_CORNERS := tt slow fast
model: $(ENV) models
	@for c in $(MODEL_CORNERS); do rm -f tests/cases/model_$$c.json; \
	  MODEL_WRITE=1 $(SIM) model --corner $$c --out build/signoff/model_$$c; \
	  test -s tests/cases/model_$$c.json || { echo "make model: no parameter set at $$c" >&2; exit 1; }; done

# where the detector's zero and the sampler's clock sit against the injection's null on transistors,
# tests/cases/lock_<corner>.json for the logic bench (naming its generator); the lock bench re-derives
# them in CI and prints cases_drift_ps against the committed file
lock-cases: $(ENV)
	@for c in $(MODEL_CORNERS); do rm -f tests/cases/lock_$$c.json; \
	  LOCK_WRITE=1 $(SIM) lock --corner $$c --out build/signoff/lock_$$c; \
	  test -s tests/cases/lock_$$c.json || { echo "make lock-cases: no placement at $$c" >&2; exit 1; }; done

# the logic's bench around the loop model and its reset test, built in build/logic
logic: $(ENV)
	env -u SIGNOFF_DIR python3 benches/logic.py

budget layout datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
