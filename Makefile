# Octa-phase LC VCO

CONFIG := signoff/octavco.toml
BENCH ?= octaphase
CORNER ?= tt
PYTHON ?= python3

.PHONY: all test signoff sim pending results clean phase-budget crossings

all: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pending:
	@cat signoff/pending

clean:
	rm -rf build spec

phase-budget:
	$(PYTHON) -m octavco.budget $(BUDGET_FLAGS)

crossings:
	$(PYTHON) -m octavco.crossings $(CROSSINGS_FLAGS)

results:
	$(PYTHON) -m octavco.report
