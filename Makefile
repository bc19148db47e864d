# Octa-phase LC VCO

CONFIG := signoff/octavco.toml
BENCH ?= octaphase
CORNER ?= tt
PYTHON ?= python3

.PHONY: all test signoff sim pending results clean layout picture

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

results:
	$(PYTHON) -m octavco.report

# drawn ring, from the kit's PCells
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout:
	$(KLAYOUT) -zz -r layout/vco_ring.py

picture: layout
	$(KLAYOUT) -zz -r layout/picture.py
