# ==============================================================================
# constraint.sdc    Timing constraints of the sequencer
# ==============================================================================

set period 31.25

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name REF -period $period [get_ports REF]
set_clock_uncertainty 0.1 [get_clocks REF]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# REF and EN arrive with 200 ps edges through 100 ohm.

set_input_transition 0.2 [all_inputs]

# EN is asynchronous to REF and is taken up by the clock-gate latch and the
# reset synchroniser, so no path from EN is timed.
set_false_path -from [get_ports EN]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# ON and PRESET drive switch gates across the core and READY leaves the macro.
# READY is counted in REF periods, so every output is held to 3 ns from the
# REF pin, under a tenth of a period, gated clock included.

set_load 0.080 [get_ports ON]
set_load 0.020 [get_ports PRESET]
set_load 0.020 [get_ports READY]

set_output_delay -max [expr {$period - 3.0}] -clock REF [all_outputs]
set_output_delay -min 0.0                    -clock REF [all_outputs]
