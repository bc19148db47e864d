# Octa-phase LC VCO

CONFIG := signoff/octavco.toml
BENCH ?= octaphase
CORNER ?= tt
PYTHON ?= python3

.PHONY: all test signoff sim pending results clean layout picture phase-budget crossings datasheet varactor-q noise-check phase-seeds

all: test signoff

test:
	$(PYTHON) -m pytest -q tests

# every configuration, on a fresh layout
signoff: layout
	status=0; for config in signoff/octavco.toml signoff/vco_ring.toml; do signoff run $$config || status=1; done; exit $$status

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pending:
	@cat signoff/pending

clean:
	rm -rf build spec

BUDGET_FLAGS ?= --tail-units 7 5

phase-budget:
	$(PYTHON) -m octavco.budget $(BUDGET_FLAGS)

crossings:
	$(PYTHON) -m octavco.crossings $(CROSSINGS_FLAGS)

results:
	$(PYTHON) -m octavco.report

# varactor C and Q at 1 GHz, quasi-static against the kit's NQS model (rfmode=1)
VARACTOR_Q := build/varactor_q

varactor-q:
	mkdir -p $(VARACTOR_Q)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(VARACTOR_Q)/
	sed "s#PDK_ROOT#$(PDK_ROOT)#" benches/varactor_q.sp > $(VARACTOR_Q)/varactor_q.sp
	cd $(VARACTOR_Q) && PDK=ihp-sg13g2 ngspice -b varactor_q.sp

# the phase bench at cold and slow, RANGE 1, with 64 samples of each of two seeds other than the sign-off's
phase-seeds:
	$(PYTHON) -m octavco.phase_seeds $(PHASE_SEEDS_FLAGS)

# the model's white phase noise against 1 us of the whole VCO with seeded tank noise at tt, a recorded result
noise-check:
	$(PYTHON) -m octavco.noise_check $(NOISE_CHECK_FLAGS)

# curves of doc/datasheet.md from the last whole run
RUN ?= build/signoff/octavco

datasheet:
	$(PYTHON) -m octavco.datasheet $(RUN)

# drawn ring, from the kit's PCells
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# The kit's PCell library writes each preprocessed PCell module to one fixed name in the
# temporary folder and deletes it after loading, so two layouts built at once (a fault's
# copy beside the product) can take the file from each other. Each tree keeps its own.
LAYOUT_TMP := $(CURDIR)/build/tmp

# Magic writes a device a finger, so each unit's fingers are merged back for simulation. The
# parallel netlist also writes each varactor's units as one instance with m=20, for runs without mismatch.
# A layout that does not match its schematic gets no netlist, and sign-off fails on it.
MERGED := build/extracted/vco_ring_merged.spice
PARALLEL := build/extracted/vco_ring_parallel.spice

layout:
	mkdir -p $(LAYOUT_TMP)
	TMPDIR=$(LAYOUT_TMP) $(KLAYOUT) -zz -r layout/vco_ring.py
	rm -f $(MERGED) $(PARALLEL) build/magic/vco_ring.spice
	TMPDIR=$(LAYOUT_TMP) signoff extract signoff/vco_ring.toml vco_ring -D merged= --to build/magic || echo "make layout: no extracted netlist, since the layout does not match its schematic"
	mkdir -p build/extracted
	if [ -f build/magic/vco_ring.spice ]; then $(PYTHON) layout/merge_fingers.py build/magic/vco_ring.spice circuits/vco_ring.spice $(MERGED) --parallel $(PARALLEL); fi

picture: layout
	TMPDIR=$(LAYOUT_TMP) $(KLAYOUT) -zz -r layout/picture.py
