# ==============================================================================
# config.mk    OpenROAD flow settings of the sequencer
# ==============================================================================

FLOW_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
# SYNTHESIS selects the kit's clock gate (dlclkp) in place of the behavioural
# latch and AND.

export DESIGN_NAME     = hebvco_sequencer
export DESIGN_NICKNAME = hebvco_sequencer
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(FLOW_ROOT)/rtl/hebvco_sequencer.sv
export VERILOG_DEFINES = -DSYNTHESIS
export SDC_FILE        = $(FLOW_ROOT)/flow/constraint.sdc

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
# Area mapping keeps the cells small, because 32 MHz leaves ample slack and
# the power-down current is mostly their leakage.

export ABC_AREA = 1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Synthesis maps on the typical Liberty. Timing and repair use ss at the
# bottom of VDDD, hot, and ff at its top, cold.

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_ROOT)/flow/corner_slack.tcl
