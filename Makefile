# ----------------------------------------------------------------------------
# Makefile    netlists, decks, tests and sign-off of acacia-latch
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/acacia_latch.toml
CORNER  ?= tt

GENERATED := spice/acacia_latch.spice benches/array.sp benches/standby.sp \
             benches/read_mismatch.sp cosim/cosim.sp cosim/cosim_short.sp

.PHONY: all gds test typical sim signoff crossings cosim cosim-short generated-clean clean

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

cosim/cosim.sp cosim/cosim_short.sp &: cosim/generate.py benches/generate.py
	$(PYTHON) cosim/generate.py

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

# ============================================================================
# Co-simulation, outside CI
# ============================================================================

COSIM_SOURCES := cosim/acacia_cosim.sv rtl/acacia_bist.sv rtl/acacia_pin_mux.sv

# vlnggen names its library after a .v source and the sources here are .sv,
# so it writes .so, which is renamed.
build/cosim/acacia_cosim.so: $(COSIM_SOURCES)
	rm -rf build/cosim/lib && mkdir -p build/cosim/lib
	cd build/cosim/lib && ngspice vlnggen -- -Wno-fatal --top-module acacia_cosim \
	    $(addprefix $(CURDIR)/,$(COSIM_SOURCES)) > vlnggen.log 2>&1
	mv build/cosim/lib/.so $@

# Each run leaves its record in build/cosim/BENCH.log: the command, the
# start, what signoff printed (done, pass and, in the short run, bit errors)
# and the wall and CPU time.
define cosim_run
	mkdir -p build/cosim
	{ echo "command: $(SIGNOFF) sim cosim/cosim.toml $(1) --corner tt --out build/cosim/$(1)"; \
	  echo "started: $$(date -u)"; } > build/cosim/$(1).log
	/usr/bin/time -f "time: wall %e s, user %U s, system %S s" -a -o build/cosim/$(1).log \
	    $(SIGNOFF) sim cosim/cosim.toml $(1) --corner tt --out build/cosim/$(1) \
	    >> build/cosim/$(1).log 2>&1; status=$$?; cat build/cosim/$(1).log; exit $$status
endef

# whole March C- at tt, and its first element and two reads as a quick check
cosim: all gds build/cosim/acacia_cosim.so
	$(call cosim_run,cosim)

cosim-short: all gds build/cosim/acacia_cosim.so
	$(call cosim_run,cosim_short)

clean:
	rm -rf build
