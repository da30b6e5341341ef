BUILD := build
RTL := rtl/wake_seq.sv rtl/clock_gate.sv
COSIM_TOP := rtl/wake_seq_cosim.sv

NGSPICE_SRC ?= $(abspath $(dir $(shell command -v ngspice))/../share/ngspice/scripts/src)
COSIM_DIR := $(BUILD)/cosim

.PHONY: all setup cosim layout lint check check-rtl check-measure check-logic check-plots clean cost

all: cosim layout

# PYTHON PACKAGES
PYTHON_EXE ?= python3

setup:
	$(PYTHON_EXE) -m pip install -q -r requirements.txt

# COSIM LIBRARY
# The same steps as ngspice's vlnggen script, which names its output after a
# .v file and so cannot name a library built from .sv sources.
cosim: $(BUILD)/wake_seq_cosim.so

$(BUILD)/wake_seq_cosim.so: $(COSIM_TOP) $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	verilator --cc --Mdir $(COSIM_DIR) --prefix Vlng --top-module wake_seq_cosim $^
	sed -n 's/.*VL_IN\([0-9]*\)(&\(.*\);/VL_DATA(\1,\2/p' $(COSIM_DIR)/Vlng.h > $(COSIM_DIR)/inputs.h
	sed -n 's/.*VL_OUT\([0-9]*\)(&\(.*\);/VL_DATA(\1,\2/p' $(COSIM_DIR)/Vlng.h > $(COSIM_DIR)/outputs.h
	sed -n 's/.*VL_INOUT\([0-9]*\)(&\(.*\);/VL_DATA(\1,\2/p' $(COSIM_DIR)/Vlng.h > $(COSIM_DIR)/inouts.h
	verilator --cc --build --exe --Mdir $(COSIM_DIR) --prefix Vlng --top-module wake_seq_cosim \
		-CFLAGS -fpic -CFLAGS -I$(NGSPICE_SRC) \
		$(NGSPICE_SRC)/verilator_main.cpp $(NGSPICE_SRC)/verilator_shim.cpp $^
	g++ -shared -o $@ $(COSIM_DIR)/verilator_shim.o $(COSIM_DIR)/verilated.o \
		$(COSIM_DIR)/verilated_threads.o $(COSIM_DIR)/Vlng__ALL.a -pthread

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(BUILD)/layout/mixer_core.gds $(BUILD)/layout/mixer_core.pex.spice

# Magic leaves the EXTBlock marker off its rppd resistors, so it is added to the GDS after.
$(BUILD)/layout/mixer_core.gds: layout/mixer_core.tcl layout/add_extblock.py
	mkdir -p $(BUILD)/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mixer_core.tcl > $(BUILD)/layout.log 2>&1 \
		|| { tail -n 20 $(BUILD)/layout.log; exit 1; }
	test -s $@
	$(PYTHON_EXE) layout/add_extblock.py $@

# The PSP model costs the same for each instance, and Magic keeps every finger as its own
# MOS, so sign-off simulates this extraction with each finger group merged into one device.
$(BUILD)/layout/mixer_core.pex.spice: $(BUILD)/layout/mixer_core.gds layout/extract_core.tcl \
		layout/merge_fingers.py spice/mixer_core.spice
	rm -rf $(BUILD)/layout/extract $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract_core.tcl > $(BUILD)/extract.log 2>&1 \
		|| { tail -n 20 $(BUILD)/extract.log; exit 1; }
	test -s $(BUILD)/layout/extract/emitters.txt
	$(PYTHON_EXE) layout/merge_fingers.py $(BUILD)/layout/extract/mixer_core_flat.spice \
		$(BUILD)/layout/extract/mixer_core_flat.ext $(BUILD)/layout/extract/emitters.txt \
		spice/mixer_core.spice $@

# CHECKS
lint:
	verilator --lint-only -Wall --top-module wake_seq_cosim $(COSIM_TOP) $(RTL)

# Only a last line of the form "N passed, 0 failed" with N above zero is a pass,
# so a bench that fails to build or stops early fails here.
check: check-rtl check-measure check-logic check-plots

check-measure:
	python3 tests/test_ifmeasure.py
	python3 tests/test_iqmeasure.py
	python3 tests/test_iq_wake_record.py
	python3 tests/test_flow.py
	python3 tests/test_model.py
	python3 tests/test_run_cost.py
	python3 tests/test_crossings.py
	python3 tests/test_lo_range.py

check-logic:
	python3 tests/test_logic_bench.py

# Draws every plot from its committed table into build/plots-check.
check-plots:
	$(PYTHON_EXE) tests/test_plots.py

check-rtl: lint
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $(BUILD)/wake_seq_tb.vvp tests/wake_seq_tb.sv $(RTL)
	vvp -n $(BUILD)/wake_seq_tb.vvp | tee $(BUILD)/wake_seq_tb.log
	@tail -n 1 $(BUILD)/wake_seq_tb.log | grep -Eq '^[1-9][0-9]* passed, 0 failed$$'

clean:
	rm -rf $(BUILD)

# COST OF THE LAST SIGN-OFF RUNS
cost:
	python3 tools/run_cost.py $(BUILD)/signoff

# SIGN-OFF
# signoff prints its verdict last and exits non-zero on SIGNOFF FAIL.
.PHONY: test signoff mixer gain logic twotone
# The two configurations run side by side. The mixer configuration's three wake-up runs set
# the wall time, and the core's six gain runs fit on the cores beside them. The core's report
# is printed after the mixer's, and either verdict failing fails the target.
test: check cosim layout
	@echo "signoff/pending:"
	@cat signoff/pending
	@mkdir -p $(BUILD)
	@signoff run signoff/core.toml -j 2 > $(BUILD)/core.signoff.log 2>&1 & core=$$!; \
	signoff run signoff/mixer.toml; mixer=$$?; \
	wait $$core; core_status=$$?; \
	cat $(BUILD)/core.signoff.log; \
	echo "signoff exit status: core $$core_status, mixer $$mixer"; \
	test $$core_status -eq 0 -a $$mixer -eq 0

signoff: cosim layout
	signoff run signoff/core.toml
	signoff run signoff/mixer.toml

mixer: cosim layout
	signoff sim signoff/mixer.toml mixer --corner typical

# The core's configuration holds one row on the gain bench, so this is one run at typical,
# 27 C and -30 dBm. The mixer configuration would also run every strong-RF and mismatch row.
gain: cosim layout
	signoff sim signoff/core.toml gain --corner typical

logic:
	signoff sim signoff/mixer.toml logic --corner typical

# The model bench builds its core run from this deck and reads the transistor IIP3 there,
# so no row reads the deck alone and it runs here only.
twotone: cosim layout
	signoff sim signoff/mixer.toml twotone --corner typical

# SEQUENCER FLOW
# The flow bench fails when flow/wake_seq_routed.spice differs from the run's
# own netlist. flow-netlist writes it again from a fresh run.
.PHONY: flow flow-netlist
flow:
	signoff sim signoff/mixer.toml flow --corner typical

flow-netlist:
	rm -rf $(BUILD)/flow-netlist
	sh flow/run.sh --update-netlist $(BUILD)/flow-netlist

# MODEL PARAMETERS
# The model bench at each corner writes params.txt in its run folder; the committed copies
# carry the commit they came from on their second line.
MODEL_CORNERS := typical slow fast
.PHONY: model-params
model-params: cosim layout
	rm -rf $(BUILD)/model-params
	$(MAKE) -j3 MODEL_COMMIT="$$(git describe --always --dirty)" $(foreach corner,$(MODEL_CORNERS),model/params/$(corner).txt)

# one corner a job; a corner that fails leaves its committed file as it was
# The commit is read once before the runs, because each finished file leaves the tree dirty.
model/params/%.txt: FORCE
	signoff sim signoff/mixer.toml model --corner $* --out $(BUILD)/model-params/$* > $(BUILD)/model-params.$*.log 2>&1 \
		|| { tail -n 3 $(BUILD)/model-params.$*.log; exit 1; }
	{ head -n 1 $(BUILD)/model-params/$*/spec/model/$*/params.txt; \
	  echo "# Commit $(MODEL_COMMIT)"; \
	  tail -n +2 $(BUILD)/model-params/$*/spec/model/$*/params.txt; } > $@

.PHONY: FORCE
FORCE:

# MODEL SWEEPS
# Gain against RF power and IIP3 from the model at every corner, outside CI.
.PHONY: sweeps
sweeps:
	rm -rf $(BUILD)/sweeps
	mkdir -p $(BUILD)/sweeps doc/data
	python3 model/sweeps.py $(BUILD)/sweeps "$$(date -u '+%Y-%m-%d %H:%M UTC')" "$$(git describe --always --dirty)"
	$(PYTHON_EXE) doc/plots.py compression doc/data/model_sweeps.csv doc/model_compression.png

# WAKE-UP
# The mixer bench at typical, reduced to the IF amplitude and output common mode of each 50 ns
# window. WAKEUP_RUN names an existing signoff folder of that bench instead, and then the commit
# and date of its run must be given as WAKEUP_COMMIT and WAKEUP_DATE.
WAKEUP_RUN ?=
WAKEUP_COMMIT ?=
WAKEUP_DATE ?=
WAKEUP_COMMAND := signoff sim signoff/mixer.toml mixer --corner typical
.PHONY: wakeup
wakeup:
ifeq ($(WAKEUP_RUN),)
	$(MAKE) cosim layout
	rm -rf $(BUILD)/wakeup
	mkdir -p $(BUILD)/wakeup doc/data
	git describe --always --dirty > $(BUILD)/wakeup.commit
	date -u '+%Y-%m-%d %H:%M UTC' > $(BUILD)/wakeup.date
	$(WAKEUP_COMMAND) --out $(BUILD)/wakeup > $(BUILD)/wakeup.log 2>&1 || { tail -n 5 $(BUILD)/wakeup.log; exit 1; }
	$(PYTHON_EXE) doc/wakeup_table.py $(BUILD)/wakeup/spec/mixer/typical/waves.txt doc/data/wakeup.csv \
		"$(WAKEUP_COMMAND), commit $$(cat $(BUILD)/wakeup.commit), $$(cat $(BUILD)/wakeup.date)"
else
	test -n "$(WAKEUP_COMMIT)" -a -n "$(WAKEUP_DATE)" || { echo "WAKEUP_RUN needs WAKEUP_COMMIT and WAKEUP_DATE" >&2; exit 1; }
	mkdir -p doc/data
	$(PYTHON_EXE) doc/wakeup_table.py $(WAKEUP_RUN)/spec/mixer/typical/waves.txt doc/data/wakeup.csv \
		"mixer bench at typical ($(WAKEUP_COMMAND)) read from a finished run, commit $(WAKEUP_COMMIT), $(WAKEUP_DATE)"
endif
	$(PYTHON_EXE) doc/plots.py wakeup doc/data/wakeup.csv doc/wakeup.png

# PLOTS
# Every plot of doc/ from its committed table, and the layout from the GDS; nothing is simulated.
# The LO range is drawn once its table is committed.
.PHONY: plots
plots: layout
	$(PYTHON_EXE) doc/plots.py compression doc/data/model_sweeps.csv doc/model_compression.png
	$(PYTHON_EXE) doc/plots.py wakeup doc/data/wakeup.csv doc/wakeup.png
	$(PYTHON_EXE) doc/plots.py layout $(BUILD)/layout/mixer_core.gds doc/layout.png \
		"make layout, commit $$(git describe --always --dirty), $$(date -u '+%Y-%m-%d %H:%M UTC')"
	if [ -f doc/data/lo_range.csv ]; then $(PYTHON_EXE) doc/plots.py lo_range doc/data/lo_range.csv doc/lo_range.png; fi

# LO RANGE
# Gain at each corner's own supply with RF at -30 dBm, and the largest HBT VCE at 3.6 V with RF
# at -10 dBm, against LO power, outside CI. LO_POWERS and LO_CORNERS may be narrowed for a trial.
LO_POWERS := -16 -13 -10 -7 -4
LO_CORNERS := typical slow fast
LO_JOBS := 3
LO_RANGE_LOGS := $(foreach kind,gain vce,$(foreach corner,$(LO_CORNERS),$(foreach power,$(LO_POWERS),$(BUILD)/lo_range/$(kind).$(corner).$(power).log)))

.PHONY: lo-range lo-range-runs
lo-range: cosim layout
	rm -rf $(BUILD)/lo_range
	mkdir -p $(BUILD)/lo_range doc/data
	date -u '+%Y-%m-%d %H:%M UTC' > $(BUILD)/lo_range/date.txt
	git describe --always --dirty > $(BUILD)/lo_range/commit.txt
	$(MAKE) -j$(LO_JOBS) lo-range-runs LO_POWERS="$(LO_POWERS)" LO_CORNERS="$(LO_CORNERS)"
	python3 lo_range/lo_range.py record $(BUILD)/lo_range doc/lo_range.md doc/data/lo_range.csv
	$(PYTHON_EXE) doc/plots.py lo_range doc/data/lo_range.csv doc/lo_range.png

lo-range-runs: $(LO_RANGE_LOGS)

# As for the crossings, a failed run is recorded with its exit status and not retried.
$(BUILD)/lo_range/%.log:
	python3 lo_range/lo_range.py run $* $(BUILD)/lo_range/runs/$* > $@.part 2>&1; echo "exit status $$?" >> $@.part
	mv $@.part $@

# CROSSED CORNERS
# The shortest bench of each block at every corner of crossings/crossings.toml, outside CI.
# signoff sim runs one simulation at a time, so the sub-make holds the job limit at three.
CROSSINGS := slow_cold_high slow_hot_low fast_hot_low fast_cold_high \
	mos_slow_rest_fast mos_fast_rest_slow hbt_slow_mos_fast hbt_fast_mos_slow
CROSSING_BENCHES := loop noise gain pdcur
# headroom bears on the 1.5 V limit, which holds at 3.6 V only
HEADROOM_CROSSINGS := slow_cold_high fast_cold_high
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),$(BUILD)/crossings/$(bench).$(corner).log)) \
	$(foreach corner,$(HEADROOM_CROSSINGS),$(BUILD)/crossings/headroom.$(corner).log)

.PHONY: crossings crossing-runs
crossings: cosim layout
	rm -rf $(BUILD)/crossings
	mkdir -p $(BUILD)/crossings
	date -u '+%Y-%m-%d %H:%M UTC' > $(BUILD)/crossings/date.txt
	git describe --always --dirty > $(BUILD)/crossings/commit.txt
	$(MAKE) -j3 crossing-runs
	python3 crossings/write_doc.py $(BUILD)/crossings doc/crossings.md

crossing-runs: $(CROSSING_LOGS)

# A failed run is recorded with its exit status, not retried, so every crossing appears in the doc.
$(BUILD)/crossings/%.log:
	signoff sim crossings/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
		--out $(BUILD)/crossings/runs/$* > $@.part 2>&1; echo "exit status $$?" >> $@.part
	mv $@.part $@

# I/Q WAKE-UP
# The I/Q top through PD's fall and the wake-up with the sequencer acting, LO and RF running,
# at the three corners side by side, outside CI. A failed run is recorded with its exit status.
IQ_WAKE_CORNERS := typical slow fast

.PHONY: iq-wake iq-wake-runs
iq-wake: cosim layout
	rm -rf $(BUILD)/iq_wake
	mkdir -p $(BUILD)/iq_wake
	date -u '+%Y-%m-%d %H:%M UTC' > $(BUILD)/iq_wake/date.txt
	git describe --always --dirty > $(BUILD)/iq_wake/commit.txt
	$(MAKE) -j3 iq-wake-runs
	python3 doc/iq_wake_record.py $(BUILD)/iq_wake doc/iq_wake.md

iq-wake-runs: $(foreach corner,$(IQ_WAKE_CORNERS),$(BUILD)/iq_wake/$(corner).log)

$(BUILD)/iq_wake/%.log:
	signoff sim signoff/mixer.toml iq_wake --corner $* --out $(BUILD)/iq_wake/runs/$* > $@.part 2>&1; echo "exit status $$?" >> $@.part
	mv $@.part $@
