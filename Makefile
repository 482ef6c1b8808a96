# ----------------------------------------------------------------------------
# Makefile    netlists, decks, tests and sign-off of acacia-latch
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/acacia_latch.toml
CORNER  ?= tt

GENERATED := spice/acacia_latch.spice benches/array.sp benches/standby.sp \
             benches/read_mismatch.sp

.PHONY: all gds test typical sim signoff crossings generated-clean clean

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
# Layout
# ============================================================================

MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

gds: build/gds/column.gds

build/gds/column.gds: $(wildcard layout/*.tcl) $(wildcard spice/*.spice)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl < /dev/null
	test -f $@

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

# ============================================================================
# Crossing corners, outside CI
# ============================================================================

CROSSINGS        := ss_cold_bcs sf_cold_bcs ff_hot_low_wcs fs_hot_low_wcs
CROSSING_BENCHES := qcrit access read_mismatch standby
JOBS             ?= 2

# every block's shortest bench at every crossing, one run folder each
crossings: all
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	    echo "$$bench $$corner"; done; done | \
	xargs -P $(JOBS) -L 1 sh -c '$(SIGNOFF) sim crossings/crossings.toml $$0 --corner $$1 \
	    --samples 0 --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1; \
	    echo "$$0 $$1 exit $$?"'

clean:
	rm -rf build
