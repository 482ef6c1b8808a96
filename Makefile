# ----------------------------------------------------------------------------
# Makefile    netlists, decks, tests and sign-off of acacia-latch
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/acacia_latch.toml
CORNER  ?= tt

SLEEP_DECKS := benches/sleep_entry.sp benches/sleep_exit_zero.sp benches/sleep_exit_low.sp \
               benches/sleep_exit_blocks.sp benches/vddp_load.sp
SHORT_DECKS := benches/sleep_exit_short.sp benches/sleep_hold_short.sp
GENERATED   := spice/acacia_latch.spice benches/acacia_latch_metered.spice \
               benches/array.sp benches/standby.sp benches/standby_blocks.sp \
               benches/read_mismatch.sp cosim/cosim.sp cosim/cosim_short.sp $(SLEEP_DECKS) \
               $(SHORT_DECKS)

.PHONY: all gds test typical sim signoff plot-sleep-exit plot-sense-split crossings qcrit-nocap cosim cosim-short \
        generated-clean clean netlists bist-sequence bist-reset bist-wake bist-flow

all: $(GENERATED) netlists

# ============================================================================
# Generated netlists and decks
# ============================================================================

spice/acacia_latch.spice: spice/acacia_latch.py
	$(PYTHON) spice/acacia_latch.py

benches/acacia_latch_metered.spice benches/array.sp benches/standby.sp benches/standby_blocks.sp &: \
		benches/generate.py spice/acacia_latch.spice
	$(PYTHON) benches/generate.py

$(SLEEP_DECKS) &: benches/generate_sleep.py benches/generate.py acacia/retention.py
	$(PYTHON) benches/generate_sleep.py

$(SHORT_DECKS) &: benches/generate_sleep_short.py benches/generate.py acacia/retention.py \
                  spice/acacia_latch.py
	$(PYTHON) benches/generate_sleep_short.py

benches/read_mismatch.sp: benches/generate_read_mismatch.py
	$(PYTHON) benches/generate_read_mismatch.py

cosim/cosim.sp cosim/cosim_short.sp &: cosim/generate.py benches/generate.py
	$(PYTHON) cosim/generate.py

# committed outputs must match their generators
generated-clean: all
	git diff --exit-code -- $(GENERATED)

# ============================================================================
# Self-test logic
# ============================================================================

KIT_CELLS  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY    := $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(KIT_CELLS)/spice/sg13g2_stdcell.spice
LOGIC      := acacia_bist acacia_pin_mux
NETLISTS   := $(LOGIC:%=build/netlist/%.spice)
RTL        := rtl/acacia_bist.sv rtl/acacia_pin_mux.sv

# kit-cell netlists for the array and standby decks
netlists: $(NETLISTS)

.SECONDARY: $(LOGIC:%=build/netlist/%.v)

build/netlist/%.v: rtl/%.sv flow/netlist.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) SOURCE=$< TOP=$* OUTPUT=$@ \
	    yosys -q -l build/netlist/$*.log -c flow/netlist.tcl

build/netlist/%.spice: build/netlist/%.v acacia/verilog_spice.py acacia/logic_ports.py
	$(PYTHON) -m acacia.verilog_spice $< $(CELL_SPICE) $* $@

# March C- order and pin phases on a behavioural memory
bist-sequence:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/bist_sequence tests/rtl/bist_sequence_tb.sv rtl/acacia_bist.sv
	vvp -n build/rtl/bist_sequence

# unknown outputs after reset, printed as unknown_outputs
bist-reset:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/bist_reset tests/rtl/bist_reset_tb.sv $(RTL)
	vvp -n build/rtl/bist_reset

# unknown outputs and done at wake, with no reset pulse
bist-wake:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/bist_wake tests/rtl/bist_wake_tb.sv $(RTL)
	vvp -n build/rtl/bist_wake

# Yosys and the OpenROAD flow at 400 MHz, in build/flow
bist-flow:
	$(PYTHON) flow/run.py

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

test: all bist-sequence
	$(PYTHON) -m pytest -q tests

# main job: the whole array at one corner
typical: all gds
	$(SIGNOFF) sim $(CONFIG) array --corner $(CORNER) --out build/sim/array-$(CORNER)

# any bench at one corner, e.g. make sim BENCH=qcrit CORNER=ff_hot
sim: all gds
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)-$(CORNER)

signoff: all gds
	$(SIGNOFF) run $(CONFIG)

# datasheet plot of the exit from deep sleep, e.g. make plot-sleep-exit CORNER=ss_cold
plot-sleep-exit: all gds
	$(SIGNOFF) sim $(CONFIG) sleep_exit_zero --corner $(CORNER) --out build/sim/exit-$(CORNER)
	$(PYTHON) doc/plots/sleep_exit.py build/sim/exit-$(CORNER) --corner $(CORNER)

# datasheet curve of sae to dout against the bitline split, on the access
# bench's slowest read at ss_cold
plot-sense-split: all gds
	$(SIGNOFF) sim $(CONFIG) access --corner ss_cold --out build/sim/access-ss_cold
	$(PYTHON) doc/plots/sense_split.py build/sim/access-ss_cold --corner ss_cold

# ============================================================================
# Crossing corners, outside CI
# ============================================================================

CROSSINGS        := ss_cold_bcs sf_cold_bcs ff_hot_low_wcs fs_hot_low_wcs
CROSSING_BENCHES := qcrit access read_mismatch standby
JOBS             ?= 2

# every block's shortest bench at every crossing, one run folder each
crossings: all gds
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	    echo "$$bench $$corner"; done; done | \
	xargs -P $(JOBS) -L 1 sh -c '$(SIGNOFF) sim crossings/crossings.toml $$0 --corner $$1 \
	    --samples 0 --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1; \
	    echo "$$0 $$1 exit $$?"'

# ============================================================================
# Critical charge without the storage capacitor, outside CI
# ============================================================================

# The same cell with its cap_cmim removed, on the schematic column, for the
# datasheet's comparison. The copy lives in build/nocap, and its search
# starts from 1 fC, about the devices' own capacitance times vdd/2.
# signoff sim exits 1 there because the cell misses its rows without the
# capacitor, so each corner prints its exit code and the loop goes on.
NOCAP   := build/nocap
CORNERS := tt ss_cold ff_hot sf_cold fs_hot

qcrit-nocap: all
	rm -rf $(NOCAP) && mkdir -p $(NOCAP)
	git ls-files -z | xargs -0 cp --parents -t $(NOCAP)
	grep -q '^XC2 .* cap_cmim ' $(NOCAP)/spice/bitcell.spice
	sed -i '/^XC2 .* cap_cmim /d' $(NOCAP)/spice/bitcell.spice
	! grep -q cap_cmim $(NOCAP)/spice/bitcell.spice
	sed -i 's|benches/qcrit.py"|benches/qcrit.py --estimate 1"|' $(NOCAP)/$(CONFIG)
	grep -q 'qcrit.py --estimate 1"' $(NOCAP)/$(CONFIG)
	$(MAKE) -C $(NOCAP) all
	mkdir -p $(NOCAP)/build
	for corner in $(CORNERS); do echo $$corner; done | \
	xargs -P $(JOBS) -I CORNER sh -c 'cd $(NOCAP) && $(SIGNOFF) sim $(CONFIG) qcrit \
	    --corner CORNER --schematic --out build/qcrit-CORNER > build/qcrit-CORNER.log 2>&1; \
	    echo "qcrit CORNER exit $$?"'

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

# ============================================================================
# Retention level, outside CI
# ============================================================================

# Both searches run on the schematic column until the column with its vdda
# and vddp ports is drawn; RETENTION_VIEW= then takes its extraction. Each
# record in doc/ holds the commands, exit codes and CPU times of the runs
# and the figures read from them.
RETENTION      := retention/retention.toml
RETENTION_OUT  := build/retention
RETENTION_VIEW ?= --schematic
SLEEP_LEVELS   ?= 0.8,0.85,0.9,0.95,0.975,1.0,1.025,1.05,1.075,1.1,1.2
NOTHING        :=
COMMA          := ,
CORNER_LIST    := $(subst $(NOTHING) $(NOTHING),$(COMMA),$(CORNERS))

.PHONY: drv qcrit-vdda cell-leakage current-blocks

all: benches/hold.sp benches/drv.sp

GENERATED += benches/hold.sp benches/drv.sp

benches/hold.sp benches/drv.sp &: benches/generate_hold.py acacia/retention.py
	$(PYTHON) benches/generate_hold.py

# 30 seeds at each corner, two runs at a time
drv: all
	mkdir -p $(RETENTION_OUT)/logs
	{ echo "command: make drv"; echo "started: $$(date -u)"; } > $(RETENTION_OUT)/drv.log
	for corner in $(CORNERS); do \
	    echo "run: $(SIGNOFF) sim $(RETENTION) drv --corner $$corner $(RETENTION_VIEW) --samples 30 -j $(JOBS)" \
	        >> $(RETENTION_OUT)/drv.log; \
	    /usr/bin/time -f "time: user %U s, system %S s, wall %e s" -a -o $(RETENTION_OUT)/drv.log \
	        $(SIGNOFF) sim $(RETENTION) drv --corner $$corner $(RETENTION_VIEW) --samples 30 \
	        -j $(JOBS) --out $(RETENTION_OUT)/drv-$$corner > $(RETENTION_OUT)/logs/drv-$$corner.log 2>&1; \
	    echo "exit: $$? at $$corner" >> $(RETENTION_OUT)/drv.log; done
	echo "finished: $$(date -u)" >> $(RETENTION_OUT)/drv.log
	status=0; $(PYTHON) -m acacia.retention_search drv --corners $(CORNER_LIST) \
	    $(CORNERS:%=$(RETENTION_OUT)/drv-%) > $(RETENTION_OUT)/drv.figures 2>&1 || status=$$?; \
	{ cat $(RETENTION_OUT)/drv.log; echo; cat $(RETENTION_OUT)/drv.figures; } \
	    > doc/retention_drv.txt; \
	cat doc/retention_drv.txt; exit $$status

# The qcrit bench searches two sites at a time, so the levels of a corner
# run one after another. Each call adds the sweep SLEEP_RUN to the record,
# so a finer grid near V_Q8 can follow the coarse one, and the record reads
# every sweep made so far.
SLEEP_RUN ?= coarse

qcrit-vdda: all
	mkdir -p $(RETENTION_OUT)/logs
	{ echo "command: make qcrit-vdda SLEEP_RUN=$(SLEEP_RUN) SLEEP_LEVELS=$(SLEEP_LEVELS)"; \
	  echo "started: $$(date -u)"; } >> $(RETENTION_OUT)/qcrit.log
	for corner in $(CORNERS); do \
	    echo "run: $(SIGNOFF) sim $(RETENTION) qcrit_sleep --corner $$corner $(RETENTION_VIEW) --at vdd=$(SLEEP_LEVELS) -j 1" \
	        >> $(RETENTION_OUT)/qcrit.log; \
	    /usr/bin/time -f "time: user %U s, system %S s, wall %e s" -a -o $(RETENTION_OUT)/qcrit.log \
	        $(SIGNOFF) sim $(RETENTION) qcrit_sleep --corner $$corner $(RETENTION_VIEW) \
	        --at vdd=$(SLEEP_LEVELS) -j 1 --out $(RETENTION_OUT)/qcrit-$(SLEEP_RUN)-$$corner \
	        > $(RETENTION_OUT)/logs/qcrit-$(SLEEP_RUN)-$$corner.log 2>&1; \
	    echo "exit: $$? at $$corner" >> $(RETENTION_OUT)/qcrit.log; done
	echo "finished: $$(date -u)" >> $(RETENTION_OUT)/qcrit.log
	status=0; $(PYTHON) -m acacia.retention_search qcrit --corners $(CORNER_LIST) \
	    $(RETENTION_OUT)/qcrit-*/ > $(RETENTION_OUT)/qcrit.figures 2>&1 || status=$$?; \
	{ cat $(RETENTION_OUT)/qcrit.log; echo; cat $(RETENTION_OUT)/qcrit.figures; } \
	    > doc/retention_qcrit.txt; \
	cat doc/retention_qcrit.txt; exit $$status
	$(PYTHON) doc/plots/retention.py --run $(RETENTION_OUT)

# One cell in each state at V_RET with the wordline low, the bitlines at
# 0 V and held at vdda, at tt and ff_hot: the floor of the deep-sleep
# current. The record keeps each run's command, exit code and figures.
LEAKAGE_CORNERS := tt ff_hot

cell-leakage: all
	mkdir -p $(RETENTION_OUT)
	{ echo "command: make cell-leakage"; echo "started: $$(date -u)"; } > $(RETENTION_OUT)/leakage.log
	status=0; for corner in $(LEAKAGE_CORNERS); do \
	    echo "run: $(SIGNOFF) sim $(RETENTION) cell_leakage --corner $$corner --schematic" \
	        >> $(RETENTION_OUT)/leakage.log; \
	    code=0; $(SIGNOFF) sim $(RETENTION) cell_leakage --corner $$corner --schematic \
	        --out $(RETENTION_OUT)/leakage-$$corner > $(RETENTION_OUT)/leakage-$$corner.log 2>&1 \
	        || code=$$?; \
	    echo "exit: $$code at $$corner" >> $(RETENTION_OUT)/leakage.log; \
	    [ $$code = 0 ] || status=1; \
	    grep '^cell_leakage' $(RETENTION_OUT)/leakage-$$corner.log | sed 's/^[^:]*: //' | \
	        tr ',' '\n' | sed 's/^ //' >> $(RETENTION_OUT)/leakage.log || status=1; done; \
	echo "finished: $$(date -u)" >> $(RETENTION_OUT)/leakage.log; \
	cp $(RETENTION_OUT)/leakage.log doc/retention_leakage.txt; cat doc/retention_leakage.txt; exit $$status

# Current by block, awake (standby_blocks) and in the hold of an exit from
# vddp at 0 V (sleep_exit_blocks), at tt and ff_hot on the extracted
# columns. The record keeps each run's command, exit code and figures.
BLOCK_BENCHES := standby_blocks sleep_exit_blocks

current-blocks: all gds
	mkdir -p $(RETENTION_OUT)
	{ echo "command: make current-blocks"; echo "started: $$(date -u)"; } > $(RETENTION_OUT)/blocks.log
	status=0; for bench in $(BLOCK_BENCHES); do for corner in $(LEAKAGE_CORNERS); do \
	    echo "run: $(SIGNOFF) sim $(RETENTION) $$bench --corner $$corner" >> $(RETENTION_OUT)/blocks.log; \
	    code=0; $(SIGNOFF) sim $(RETENTION) $$bench --corner $$corner \
	        --out $(RETENTION_OUT)/$$bench-$$corner > $(RETENTION_OUT)/$$bench-$$corner.log 2>&1 \
	        || code=$$?; \
	    echo "exit: $$code at $$corner" >> $(RETENTION_OUT)/blocks.log; \
	    [ $$code = 0 ] || status=1; \
	    grep -E '^(idd_[a-z0-9_]*|sleep_current_na|[a-z_]+_(q0|q1|hold)_na) +=' \
	        $(RETENTION_OUT)/$$bench-$$corner/spec/$$bench/$$corner/run.log | \
	        awk '{ print $$1 "=" $$3 }' >> $(RETENTION_OUT)/blocks.log || status=1; done; done; \
	echo "finished: $$(date -u)" >> $(RETENTION_OUT)/blocks.log; \
	cp $(RETENTION_OUT)/blocks.log doc/current_blocks.txt; cat doc/current_blocks.txt; exit $$status

# The access bench's reads on the whole macro beside its stand-in of column
# 0 in the macro's periphery, at every corner, the corners side by side.
# The record keeps each run's command, exit code and per-read log.
.PHONY: access-macro
access-macro: all gds
	mkdir -p $(RETENTION_OUT)
	for corner in $(CORNERS); do \
	    ( code=0; /usr/bin/time -f "time: user %U s, system %S s, wall %e s" \
	        -o $(RETENTION_OUT)/access_macro-$$corner.time \
	        $(SIGNOFF) sim $(RETENTION) access_macro --corner $$corner \
	        --out $(RETENTION_OUT)/access_macro-$$corner \
	        > $(RETENTION_OUT)/access_macro-$$corner.log 2>&1 || code=$$?; \
	      echo "exit: $$code at $$corner" >> $(RETENTION_OUT)/access_macro-$$corner.time ) & \
	done; wait
	status=0; { echo "command: make access-macro"; echo "finished: $$(date -u)"; \
	for corner in $(CORNERS); do \
	    echo; echo "run: $(SIGNOFF) sim $(RETENTION) access_macro --corner $$corner"; \
	    cat $(RETENTION_OUT)/access_macro-$$corner.time; \
	    cat $(RETENTION_OUT)/access_macro-$$corner/spec/access_macro/$$corner/command.log; \
	done; } > $(RETENTION_OUT)/access_macro.txt || status=1; \
	grep -q "exit: [1-9]" $(RETENTION_OUT)/access_macro.txt && status=1; \
	cp $(RETENTION_OUT)/access_macro.txt doc/access_macro.txt; cat doc/access_macro.txt; exit $$status
