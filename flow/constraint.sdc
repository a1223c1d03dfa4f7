# =============================================================================
# constraint.sdc  --  tester clock, port budgets and derate
# =============================================================================

current_design test_sequencer

set clk_period 100.0
set io_share   0.2

create_clock -name tclk -period $clk_period [get_ports tclk]

# -----------------------------------------------------------------------------
# Tester ports
# -----------------------------------------------------------------------------

set_input_delay  [expr {$clk_period * $io_share}] -clock tclk [get_ports {trst_n test walk code_in[*]}]
set_output_delay [expr {$clk_period * $io_share}] -clock tclk [all_outputs]

# trst_n is asserted at any time and released through the two-flop reset
# synchroniser, so its path into the synchroniser is not timed. The
# synchronised reset is timed as recovery and removal against tclk.
set_false_path -from [get_ports trst_n]

# -----------------------------------------------------------------------------
# On-chip variation
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
