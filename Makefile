# -----------------------------------------------------------------------------
# Makefile    netlists, co-simulation library, model tests, signoff
# -----------------------------------------------------------------------------

CELLS   := receiver phase_adjuster coarse_line fine_line output_mirror \
           phase_detector divider monitor early_retimer
BUILD   := build
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc \
           --tcl 'set top_is_subckt 1; set undo_type memory'

export HOME     ?= /root
export PDK_ROOT ?= /opt/pdk
export PDK      ?= sky130A

# A failed recipe leaves no target behind: xschem without the kit exits 10 and
# still writes a netlist whose devices are all missing.
.DELETE_ON_ERROR:

.PHONY: all netlists cosim test signoff clean

all: netlists cosim

# Netlists
netlists: $(CELLS:%=$(BUILD)/netlist/%.spice)

$(BUILD)/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	@test -f $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc \
	    || { echo "no xschemrc under PDK_ROOT=$(PDK_ROOT) PDK=$(PDK)"; exit 1; }
	$(XSCHEM) -o $(abspath $(dir $@)) $<
	@! grep -q 'IS MISSING' $@ || { echo "$@: xschem found no symbol for some devices"; exit 1; }
	@test -s $@

clean:
	rm -rf $(BUILD)

# Netlists of every cell against those of an earlier revision: make netlist-compare BEFORE=REV
.PHONY: netlist-compare

netlist-compare: netlists
	@test -n "$(BEFORE)" || { echo "name the earlier revision: make netlist-compare BEFORE=REV"; exit 1; }
	rm -rf $(BUILD)/before && mkdir -p $(BUILD)/before/netlist
	git archive $(BEFORE) xschem | tar -x -C $(BUILD)/before
	for cell in $(CELLS); do \
	    xschem -n -s -q -x --rcfile $(BUILD)/before/xschem/xschemrc \
	        --tcl 'set top_is_subckt 1; set undo_type memory' \
	        -o $(abspath $(BUILD)/before/netlist) $(BUILD)/before/xschem/$$cell.sch || exit 1; \
	done
	python3 -m benches.netlists --pdk-root $(PDK_ROOT) $(BUILD)/before/netlist $(BUILD)/netlist $(CELLS)

# Co-simulation library and logic tests
COSIM_DIR   := $(BUILD)/cosim
COSIM_SO    := $(COSIM_DIR)/deskew_cosim.so
COSIM_SRC   := cosim/deskew_cosim.sv rtl/deskew_ctrl.sv
COSIM_PORTS := VL_DATA(,stimulus,23,0)VL_DATA(16,status,8,0)VL_DATA(,coarse,31,0)VL_DATA(,fine,31,0)

.PHONY: reset-test cosim-smoke

cosim: $(COSIM_SO)

# vlnggen names its library after a .v source and exits 0 on a failed
# compile, so a .v file includes the sources and every step is checked here.
$(COSIM_SO): $(COSIM_SRC)
	rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	printf '`include "%s"\n' $(abspath $(COSIM_SRC)) > $(COSIM_DIR)/deskew_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module deskew_cosim deskew_cosim.v \
	    > vlnggen.log 2>&1
	@test -s $@ || { tail -20 $(COSIM_DIR)/vlnggen.log; exit 1; }
	@test "$$(cat $(COSIM_DIR)/deskew_cosim_obj_dir/inputs.h \
	    $(COSIM_DIR)/deskew_cosim_obj_dir/outputs.h | grep VL_DATA | tr -d ' \n')" \
	    = '$(COSIM_PORTS)' \
	    || { rm -f $@; echo "d_cosim port order differs from cosim/deskew_cosim.sv"; exit 1; }

cosim-smoke: $(COSIM_SO)
	python3 tests/cosim/run_smoke.py

reset-test:
	python3 -m pytest -q tests/test_reset.py

# Tests and signoff
CONFIG := signoff/kei_deskew.toml

.PHONY: model-test loop

model-test:
	python3 -m pytest -q

# Every configuration in signoff/ is run whole; the locked limit files are included by them.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all model-test
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

signoff: all
	signoff run $(CONFIG)

# Logic through the stock OpenROAD flow, results under build/flow
.PHONY: flow

flow:
	bash flow/run.sh

# Workload power of the routed logic, from a gate-level run of the twin's cold start
FLOW_RESULTS := $(BUILD)/flow/results/sky130hd/deskew_ctrl/base

.PHONY: logic-power

$(FLOW_RESULTS)/6_final.odb: rtl/deskew_ctrl.sv flow/config.mk flow/deskew_ctrl.sdc
	bash flow/run.sh

logic-power: $(FLOW_RESULTS)/6_final.odb
	python3 -m benches.logic_power --out $(BUILD)/logic_power

# Crossings: each block's shortest bench at the corners the ranges allow
CROSSING_BENCHES := path line phase_detector divider monitor

.PHONY: crossings

crossings: all
	@mkdir -p $(BUILD)/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench --out $(BUILD)/crossings/$$bench \
	        > $(BUILD)/crossings/$$bench.log 2>&1 || status=1; \
	    cat $(BUILD)/crossings/$$bench.log $(BUILD)/crossings/$$bench/spec/table.md; \
	    awk -F'|' 'NR > 2 && $$(NF - 1) !~ /^ met/ { missed = 1 } END { exit missed }' \
	        $(BUILD)/crossings/$$bench/spec/table.md || status=1; \
	done; exit $$status

# Line bench with every coarse code swept beside the taps, at every corner
SWEEP_CONFIG := $(BUILD)/line_sweep/kei_deskew_sweep.toml

.PHONY: line-sweep

line-sweep: all
	@mkdir -p $(BUILD)/line_sweep
	sed 's/"python3 -m benches.line"/"python3 -m benches.line --sweep"/' \
	    $(CONFIG) > $(SWEEP_CONFIG)
	@grep -q -- 'benches.line --sweep"' $(SWEEP_CONFIG)
	@pids=""; for corner in $(LOOP_CORNERS); do \
	    nice -n 10 signoff sim $(SWEEP_CONFIG) line --corner $$corner --samples 0 \
	        --out $(BUILD)/line_sweep/$$corner > $(BUILD)/line_sweep/$$corner.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(LOOP_CORNERS); do echo "== $$corner"; cat $(BUILD)/line_sweep/$$corner.log; done; \
	exit $$status

# Self-test preset on the whole transistor deck at tt, from a scratch configuration
SELFTEST_DIR := $(BUILD)/selftest

.PHONY: selftest-run

selftest-run: all
	@mkdir -p $(SELFTEST_DIR)
	python3 -m benches.selftest config $(CONFIG) > $(SELFTEST_DIR)/kei_deskew_selftest.toml
	nice -n 10 signoff sim $(SELFTEST_DIR)/kei_deskew_selftest.toml selftest \
	    --corner tt_27C_1v80 --out $(SELFTEST_DIR)/tt_27C_1v80

# Coarse code steps and carries at 800 MHz at every corner, from a scratch configuration
GLITCH_DIR := $(BUILD)/glitch

.PHONY: glitch

glitch: all
	@mkdir -p $(GLITCH_DIR)
	python3 -m benches.glitch config $(CONFIG) > $(GLITCH_DIR)/kei_deskew_glitch.toml
	@status=0; for corner in $(LOOP_CORNERS); do \
	    nice -n 10 signoff sim $(GLITCH_DIR)/kei_deskew_glitch.toml glitch --corner $$corner \
	        --out $(GLITCH_DIR)/$$corner > $(GLITCH_DIR)/$$corner.log 2>&1 || status=1; \
	    echo "== $$corner"; cat $(GLITCH_DIR)/$$corner.log; \
	done; exit $$status

# Main job: the transistor loop at the typical corner, in the form CI runs
LOOP_DIR := $(BUILD)/loop_main

loop: all
	@echo "loop: settling run and short run at tt_27C_1v80, about 46 CPU-minutes;" \
	    "a progress line every three minutes"
	rm -rf $(LOOP_DIR)
	python3 -m benches.progress $(LOOP_DIR) -- \
	    signoff sim $(CONFIG) loop --corner tt_27C_1v80 --out $(LOOP_DIR)
	@echo "Open items, not met or not built yet (signoff/pending):"
	@cat signoff/pending

# Whole transistor loop at every corner, side by side, logs under build/loop
LOOP_CORNERS := tt_27C_1v80 ss_125C_1v71 ff_m40C_1v89

.PHONY: loop-corners

# The configuration fixes the run form of each corner, so a copy names every corner whole.
WHOLE_CONFIG := $(BUILD)/loop/kei_deskew_whole.toml

loop-corners: all
	@mkdir -p $(BUILD)/loop
	python3 -m benches.loop whole-config $(CONFIG) $(LOOP_CORNERS) > $(WHOLE_CONFIG)
	@pids=""; for corner in $(LOOP_CORNERS); do \
	    nice -n 10 signoff sim $(WHOLE_CONFIG) loop --corner $$corner \
	        --out $(BUILD)/loop/$$corner > $(BUILD)/loop/$$corner.log 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(LOOP_CORNERS); do echo "== $$corner"; cat $(BUILD)/loop/$$corner.log; done; \
	exit $$status

# Relock with CLK0 late: after the relock the settling run advances SCLK by the
# step and runs to a second relock. The corners run one after another, because
# each holds two cores. LATE_FORM=whole runs the whole transistor loop instead.
LATE_DIR    := $(BUILD)/loop_late
LATE_CONFIG := $(LATE_DIR)/kei_deskew_late.toml
LATE_FORM   ?= settling

.PHONY: loop-late

loop-late: all
	@mkdir -p $(LATE_DIR)
ifeq ($(LATE_FORM),whole)
	python3 -m benches.loop whole-config $(CONFIG) $(LOOP_CORNERS) --late-step > $(LATE_CONFIG)
else
	sed -e 's/"python3 -m benches.loop loop[^"]*"/"python3 -m benches.loop loop --late-step"/' \
	    -e '/^name    = "loop"/,/^minutes/s/^minutes = .*/minutes = 200/' \
	    $(CONFIG) > $(LATE_CONFIG)
	@grep -q -- '--late-step"' $(LATE_CONFIG)
endif
	@status=0; for corner in $(LOOP_CORNERS); do \
	    nice -n 10 signoff sim $(LATE_CONFIG) loop --corner $$corner --samples 0 \
	        --out $(LATE_DIR)/$$corner > $(LATE_DIR)/$$corner.log 2>&1 || status=1; \
	    echo "== $$corner"; cat $(LATE_DIR)/$$corner.log; \
	done; exit $$status

# Cold start through the judgment and the self-test at ff, 320 MHz, 60% duty, settling form
COLD_DIR   := $(BUILD)/coldstart
COLD_EDGES ?= 130

.PHONY: coldstart-run

coldstart-run: all
	@mkdir -p $(COLD_DIR)
	python3 -m benches.coldstart config $(CONFIG) \
	    | sed 's/"python3 -m benches.coldstart run"/"python3 -m benches.coldstart run --edges $(COLD_EDGES)"/' \
	    > $(COLD_DIR)/kei_deskew_coldstart.toml
	@grep -q -- '--edges $(COLD_EDGES)"' $(COLD_DIR)/kei_deskew_coldstart.toml
	nice -n 10 signoff sim $(COLD_DIR)/kei_deskew_coldstart.toml coldstart \
	    --corner ff_m40C_1v89 --samples 0 --out $(COLD_DIR)/ff_m40C_1v89

# -----------------------------------------------------------------------------
# Drawn fine line
# -----------------------------------------------------------------------------

PYTHON_EXE ?= python3
LAYOUT_DIR := $(BUILD)/layout
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-plot loop-plots

all: layout

layout: $(LAYOUT_DIR)/fine_line.gds

# Magic returns 0 after a script error, so the log's own DRC line is the check.
$(LAYOUT_DIR)/fine_line.gds: layout/fine_line.tcl
	@mkdir -p $(LAYOUT_DIR)
	rm -f $@ $(LAYOUT_DIR)/fine_line.mag
	cd $(LAYOUT_DIR) && $(MAGIC) $(abspath $<) < /dev/null > fine_line.log 2>&1
	@grep -qx 'fine_line: Magic DRC 0' $(LAYOUT_DIR)/fine_line.log \
	    || { tail -20 $(LAYOUT_DIR)/fine_line.log; rm -f $@; exit 1; }
	@test -s $@

layout-plot: $(LAYOUT_DIR)/fine_line.gds
	$(PYTHON_EXE) doc/layout_plot.py $< doc/fine_line_layout.png

# Lock transient and tuning curves from make loop-corners: make loop-plots RUN="what made build/loop"
loop-plots:
	@test -n "$(RUN)" || { echo "name the run that made build/loop: make loop-plots RUN=..."; exit 1; }
	python3 doc/plots.py $(BUILD)/loop "$(RUN)"

# Random jitter estimate of CLK0 against SCLK at every corner, from a scratch
# configuration; the corners run one after another, each on two workers.
JITTER_DIR    := $(BUILD)/jitter
JITTER_CONFIG := $(JITTER_DIR)/kei_deskew_jitter.toml

.PHONY: jitter

jitter: all
	@mkdir -p $(JITTER_DIR)
	python3 -m benches.jitter config $(CONFIG) > $(JITTER_CONFIG)
	@status=0; for corner in $(LOOP_CORNERS); do \
	    nice -n 10 signoff sim $(JITTER_CONFIG) jitter --corner $$corner --samples 0 \
	        --out $(JITTER_DIR)/$$corner > $(JITTER_DIR)/$$corner.log 2>&1 || status=1; \
	    echo "== $$corner"; cat $(JITTER_DIR)/$$corner.log; \
	done; exit $$status
	python3 -m benches.jitter collect $(JITTER_DIR) \
	    --run "make jitter at $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ', uncommitted')"

# Synchroniser flops' resolution and MTBF at every corner, from a scratch configuration
MTBF_DIR := $(BUILD)/mtbf

.PHONY: mtbf

mtbf:
	@mkdir -p $(MTBF_DIR)
	python3 -m benches.mtbf config $(CONFIG) > $(MTBF_DIR)/kei_deskew_mtbf.toml
	@status=0; for corner in $(LOOP_CORNERS); do \
	    nice -n 10 signoff sim $(MTBF_DIR)/kei_deskew_mtbf.toml mtbf --corner $$corner --samples 0 \
	        --out $(MTBF_DIR)/$$corner > $(MTBF_DIR)/$$corner.log 2>&1 || status=1; \
	    echo "== $$corner"; cat $(MTBF_DIR)/$$corner.log; \
	done; exit $$status
