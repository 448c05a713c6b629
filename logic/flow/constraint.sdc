# ==============================================================================
# constraint.sdc   phase logic timing at 100 MHz
# ==============================================================================
current_design phase_logic

set clock_period 10.0
set io_fraction  0.2
set driver       sg13g2_buf_4
set load_pf      0.010

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# On-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set inputs  [delete_from_list [all_inputs] [get_ports clk]]
set outputs [all_outputs]

set_driving_cell -lib_cell $driver -pin X [all_inputs]
set_load $load_pf $outputs

# The reset is released by the same controller that drives the code, so its
# recovery and removal are timed like any other input.
set_input_delay  -clock clk -max [expr {$clock_period * $io_fraction}] $inputs
set_input_delay  -clock clk -min 0.0                                    $inputs
set_output_delay -clock clk -max [expr {$clock_period * $io_fraction}] $outputs
set_output_delay -clock clk -min 0.0                                    $outputs
