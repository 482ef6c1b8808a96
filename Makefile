# ----------------------------------------------------------------------------
# Makefile    netlists, decks, tests and sign-off of acacia-latch
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/acacia_latch.toml
CORNER  ?= tt

GENERATED := spice/acacia_latch.spice benches/array.sp benches/standby.sp \
             benches/read_mismatch.sp

.PHONY: all test typical sim signoff generated-clean clean

all: $(GENERATED)

# ============================================================================
# Generated netlists and decks
# ============================================================================

spice/acacia_latch.spice: spice/acacia_latch.py
	$(PYTHON) spice/acacia_latch.py

benches/array.sp benches/standby.sp &: benches/generate.py
	$(PYTHON) benches/generate.py

benches/read_mismatch.sp: benches/generate_read_mismatch.py
	$(PYTHON) benches/generate_read_mismatch.py

# committed outputs must match their generators
generated-clean: all
	git diff --exit-code -- $(GENERATED)

# ============================================================================
# Tests and simulation
# ============================================================================

test: all
	$(PYTHON) -m pytest -q tests

# main job: the whole array at one corner
typical: all
	$(SIGNOFF) sim $(CONFIG) array --corner $(CORNER) --out build/sim/array-$(CORNER)

# any bench at one corner, e.g. make sim BENCH=qcrit CORNER=ff_hot
sim: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)-$(CORNER)

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
