# ==============================================================================
# Makefile    Build, benches and sign-off of hebvco
# ==============================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/hebvco.toml
CORNER   ?= typical
BUILD    := build/rtl

SEQUENCER_RTL := rtl/hebvco_sequencer.sv

.PHONY: all rtl sequencer-tb wake bench-% unit test clean

all: rtl

# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------
# The co-simulated sequencer runs from the Icarus image, and the power-down
# bench runs the Yosys netlist as the kit's transistor-level cells.

rtl: $(BUILD)/hebvco_sequencer.vvp $(BUILD)/hebvco_sequencer_gates.spice

$(BUILD)/hebvco_sequencer.vvp: $(SEQUENCER_RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

$(BUILD)/hebvco_sequencer_gates.spice: $(SEQUENCER_RTL) scripts/synth_sequencer.tcl scripts/gates_to_spice.py
	mkdir -p $(BUILD)
	TMPDIR=/tmp yosys -q -c scripts/synth_sequencer.tcl
	$(PYTHON) scripts/gates_to_spice.py $(BUILD)/hebvco_sequencer_synth.json $@

$(BUILD)/hebvco_sequencer_tb.vvp: rtl/hebvco_sequencer_tb.sv $(SEQUENCER_RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^

sequencer-tb: $(BUILD)/hebvco_sequencer_tb.vvp
	vvp -N $<

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

wake: rtl
	$(SIGNOFF) sim $(CONFIG) wake --corner $(CORNER) --samples 0

bench-%: rtl
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER) --samples 0

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit: sequencer-tb
	$(PYTHON) -m pytest -q tests

test: rtl unit
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
