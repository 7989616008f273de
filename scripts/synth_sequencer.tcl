# ==============================================================================
# synth_sequencer.tcl    Yosys synthesis of the sequencer to sky130_fd_sc_hd
# ==============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# ------------------------------------------------------------------------------
# Read
# ------------------------------------------------------------------------------
# SYNTHESIS selects the kit's clock-gate cell (dlclkp) in place of the
# behavioural latch and AND, so the gate stays one glitch-free cell.

read_liberty -lib $liberty
read_verilog -sv -DSYNTHESIS rtl/hebvco_sequencer.sv
hierarchy -check -top hebvco_sequencer

# ------------------------------------------------------------------------------
# Map
# ------------------------------------------------------------------------------

synth -top hebvco_sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

# ------------------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------------------

check -assert
tee -o build/rtl/hebvco_sequencer_synth.stat stat -liberty $liberty
write_json build/rtl/hebvco_sequencer_synth.json
