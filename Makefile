# ==============================================================================
# Makefile    Build, benches and sign-off of hebvco
# ==============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF    ?= signoff
empty      :=
space      := $(empty) $(empty)
comma      := ,
CONFIG   := signoff/hebvco.toml
CORNER   ?= typical
BUILD    := build/rtl

SEQUENCER_RTL := rtl/hebvco_sequencer.sv

# drawn cells, one GDS each
GDS          := build/gds
LAYOUT_CELLS := vco_tank vco_buffer vco_pair vco_segment vco_bias vco_detector hebvco_core
MERGED       := build/extracted/merged
EXTRACTED    := build/extracted/wired

.PHONY: all rtl sequencer-tb flow layout extracted pictures wake bench-% unit test cpu-minutes crossings characterise schematic-view results plots datasheet model-sweep clean

all: rtl extracted

# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------
# The co-simulated sequencer runs from the Icarus image. The power-down bench
# runs the gate netlist of the OpenROAD flow's own synthesis as the kit's
# transistor-level cells, so it holds the same cells as the routed block.
# Synthesis runs in a folder of its own, from scratch, because the flow's
# make does not redo it when only its settings change.

FLOW_BUILD   := build/flow
SYNTH_BUILD  := $(BUILD)/flow
FLOW_NETLIST := $(SYNTH_BUILD)/results/sky130hd/hebvco_sequencer/base/1_2_yosys.v
FLOW_SOURCES := scripts/flow.sh flow/config.mk flow/constraint.sdc flow/corner_slack.tcl

rtl: $(BUILD)/hebvco_sequencer.vvp $(BUILD)/hebvco_sequencer_gates.spice

$(BUILD)/hebvco_sequencer.vvp: $(SEQUENCER_RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

$(BUILD)/hebvco_sequencer_gates.spice: $(SEQUENCER_RTL) $(FLOW_SOURCES) scripts/gates_to_spice.py
	rm -rf $(SYNTH_BUILD)
	scripts/flow.sh $(SYNTH_BUILD) synth
	$(PYTHON) scripts/gates_to_spice.py $(FLOW_NETLIST) $@

$(BUILD)/hebvco_sequencer_tb.vvp: rtl/hebvco_sequencer_tb.sv $(SEQUENCER_RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

sequencer-tb: $(BUILD)/hebvco_sequencer_tb.vvp
	vvp -N $<

# ------------------------------------------------------------------------------
# OpenROAD flow
# ------------------------------------------------------------------------------
# The whole flow from a clean folder, with its figures. Sign-off runs the
# same script in its own folder (the flow bench).

flow:
	rm -rf $(FLOW_BUILD)
	scripts/flow.sh $(FLOW_BUILD)

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# PYTHON_EXE must have the klayout module. The pictures in doc/ are committed
# and are remade from the GDS by make pictures.

layout: $(LAYOUT_CELLS:%=$(GDS)/%.gds)

$(GDS)/%.gds: layout/hebvco_core.py
	$(PYTHON_EXE) layout/hebvco_core.py $(GDS) $*

# The benches simulate Magic's extraction with each device's fingers folded
# back into one device, plus the wiring that a capacitance-only extraction
# leaves out, computed from the drawn layout (layout/*.wiring.toml). Each
# cell's own configuration names no extracted netlist, so signoff extract
# writes Magic's there.

WIRING_hebvco_core := layout/hebvco_core.wiring.toml

extracted: $(LAYOUT_CELLS:%=$(EXTRACTED)/%.spice)

.SECONDARY: $(LAYOUT_CELLS:%=$(MERGED)/%.spice)

$(MERGED)/%.spice: $(GDS)/%.gds signoff/%.toml circuit/%.spice scripts/merge_fingers.py
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@

$(EXTRACTED)/%.spice: $(MERGED)/%.spice scripts/lumped_wiring.py $(wildcard layout/*.wiring.toml)
	mkdir -p $(EXTRACTED)
	$(if $(WIRING_$*),$(PYTHON) scripts/lumped_wiring.py $< $(WIRING_$*) $@,cp $< $@)

pictures: $(LAYOUT_CELLS:%=doc/%.png)

doc/%.png: $(GDS)/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

wake: rtl extracted
	$(SIGNOFF) sim $(CONFIG) wake --corner $(CORNER) --samples 0

bench-%: rtl extracted
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER) --samples 0

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit: sequencer-tb
	$(PYTHON) -m pytest -q tests

# signoff runs as many simulations at once as it is given cores (-j), and
# every time-out is wall-clock, so no two configurations may share a core.
# CORES is the count that signoff itself takes, the process's CPU affinity.
# The macro's configuration runs first, on every core. The drawn cells'
# configurations and the crossings' take about 12 minutes in all on one
# core, so they run beside the macro on a core of their own only from
# BESIDE_CORES up, where the macro loses less by giving that core up, and
# after it otherwise. Each log is printed whole once its run is over.

ifndef CORES
CORES := $(shell $(PYTHON) -c "import os; print(len(os.sched_getaffinity(0)))")
endif
BESIDE_CORES ?= 16
CELL_CONFIGS := $(filter-out $(CONFIG) %.limits.toml signoff/corners.toml signoff/crossing_corners.toml signoff/macro.toml,$(wildcard signoff/*.toml))

test: rtl extracted unit
	mkdir -p build/logs
	@[ "$(CORES)" -ge 1 ] 2>/dev/null || { echo "make test: no core count (CORES=$(CORES))" >&2; exit 1; }
	status=0; macro=""; \
	if [ $(CORES) -ge $(BESIDE_CORES) ]; then \
	    $(SIGNOFF) run $(CONFIG) -j $$(($(CORES) - 1)) > build/logs/hebvco.log 2>&1 & macro=$$!; \
	    cell_cores=1; \
	else \
	    $(SIGNOFF) run $(CONFIG) -j $(CORES) > build/logs/hebvco.log 2>&1 || status=1; \
	    cat build/logs/hebvco.log; \
	    cell_cores=$(CORES); \
	fi; \
	for config in $(CELL_CONFIGS); do \
	    log=build/logs/$$(basename $$config .toml).log; \
	    $(SIGNOFF) run $$config -j $$cell_cores > $$log 2>&1 || status=1; \
	    cat $$log; \
	done; \
	if [ -n "$$macro" ]; then \
	    wait $$macro || status=1; \
	    cat build/logs/hebvco.log; \
	fi; \
	exit $$status

# The CPU minutes of every bench run in the sign-off runs of the macro and
# the drawn cells beside RUN, against the 200 minutes that CI allows.

cpu-minutes:
	$(PYTHON) scripts/cpu_minutes.py $(RUN) $(CELL_CONFIGS:signoff/%.toml=$(dir $(RUN))%)

# ------------------------------------------------------------------------------
# Corner crossings
# ------------------------------------------------------------------------------
# Outside sign-off. Writes doc/crossings.rst, misses included.

crossings: rtl extracted
	$(PYTHON) scripts/crossings.py --jobs 4 --out doc/crossings.rst

# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------
# Outside sign-off. The tune sweep, body gain and pushing benches on the
# extracted core, JOBS runs at a time, written to doc/characterisation.rst
# with its plots, doc/tune_curves.png among them. Misses are written too.
# scripts/characterise.py --rewrite writes the document again from the saved
# results in build/characterise without simulating.

JOBS ?= 2

characterise: extracted
	$(PYTHON) scripts/characterise.py --jobs $(JOBS) --out doc/characterisation.rst \
	    --results build/characterise/results.json
	$(PYTHON) scripts/plot_characterisation.py --results build/characterise/results.json --doc doc

# ------------------------------------------------------------------------------
# Schematic view and the results table
# ------------------------------------------------------------------------------
# Outside sign-off. schematic-view runs every bench with a row on the
# schematics at the five corners. Mismatch is not run there, so the rows on
# samples alone (the detector's) have no schematic figure. results writes the
# README's table from that and from a sign-off run (RUN, default the last one
# here).

RUN           ?= build/signoff/hebvco
ROW_BENCHES   := wake tune junction powerdown noise
SCHEMATIC_RUN := build/signoff/schematic

schematic-view: rtl
	pids=""; \
	for bench in $(ROW_BENCHES); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --schematic --samples 0 --out $(SCHEMATIC_RUN)/$$bench & \
	    pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

results:
	$(PYTHON) scripts/results_table.py \
	    --view "extracted=$(RUN)/spec/values.csv" \
	    --view "schematic=$(subst $(space),$(comma),$(ROW_BENCHES:%=$(SCHEMATIC_RUN)/%/spec/values.csv))" \
	    --out doc/results_table.md

# ------------------------------------------------------------------------------
# Plots and the datasheet from a sign-off run
# ------------------------------------------------------------------------------
# Titles and tables name the run by the commit that it was made on, which is
# read from the work tree that holds RUN unless COMMIT gives it. RUN_NAME
# may word the name otherwise, and must still give the commit. The wake
# envelope is drawn from the slow_hot wake bench of RUN unless WAKE_DATA
# names another one. The tuning curves (doc/tune_curves.png) come from make
# characterise.

COMMIT    ?=
RUN_NAME  ?=
WAKE_DATA ?= $(RUN)/spec/wake/slow_hot/wake.dat
RUN_ARGS   = $(if $(COMMIT),--commit $(COMMIT)) $(if $(RUN_NAME),--name "$(RUN_NAME)")

plots:
	name="$$($(PYTHON) scripts/run_commit.py $(RUN) $(RUN_ARGS))" && \
	$(PYTHON) scripts/plot_tune.py --runs $(RUN)/spec/tune --out doc/tune_swing_body.png \
	    --title "tune bench, extracted core, $$name" && \
	$(PYTHON) scripts/plot_wake.py --data $(WAKE_DATA) --out doc/wake_envelope.png \
	    --title "wake bench, extracted core, slow_hot, code 3, mid VTUNE, $$name"

datasheet:
	$(PYTHON) scripts/datasheet_tables.py --run $(RUN) $(RUN_ARGS)

# ------------------------------------------------------------------------------
# Model sweep
# ------------------------------------------------------------------------------
# Outside sign-off. The model band bench at the five corners, compared with
# the tune bench of RUN at its 16 settings; writes doc/model_sweep.rst,
# misses included.

SWEEP_RUN      := build/signoff/model_sweep
SWEEP_RUN_NAME ?= make model-sweep on commit $(shell git rev-parse --short HEAD)

model-sweep: rtl extracted
	name="$$($(PYTHON) scripts/run_commit.py $(RUN) $(RUN_ARGS))" && \
	$(SIGNOFF) sim $(CONFIG) model_band --samples 0 --out $(SWEEP_RUN) && \
	$(PYTHON) scripts/model_sweep.py --band $(SWEEP_RUN)/spec/model_band --tune $(RUN)/spec/tune \
	    --band-run "$(SWEEP_RUN_NAME)" --tune-run "$$name" --out doc/model_sweep.rst

clean:
	rm -rf build
