# ============================================================================
# rotsa_seq.sdc  Timing constraints of the wake-up sequencer
# ============================================================================

current_design rotsa_seq

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set period 7.8125

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_transition  0.1 [get_ports clk]

# ----------------------------------------------------------------------------
# Power-down
# ----------------------------------------------------------------------------
# pd is asynchronous to clk, so its paths are not timed. On release only the
# synchronizer's first flip-flop sees a D that differs from its reset value,
# and the second one resolves it. Every other flip-flop holds its reset value
# until the synchronizer runs.

set_input_transition 0.2 [get_ports pd]
set_false_path -from [get_ports pd]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# int_rst drives the integrator reset inverters inside the macro, and ready
# leaves the macro for the SoC, which samples it on the next edge of clk.

set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
# 5% on every cell and net delay, early and late, on clock and data.

set_timing_derate -early 0.95
set_timing_derate -late  1.05
