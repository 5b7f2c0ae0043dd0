# =============================================================================
# constraint.sdc   Timing constraints of hamvari_ctrl
# =============================================================================

current_design hamvari_ctrl

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

# ORFS takes the synthesis clock period from the line 'set clk_period', so
# the name must stay.
set clk_period  10.0
set port_budget 0.3

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

set_input_delay  -clock clk -max [expr {$clk_period * $port_budget}] $inputs
set_input_delay  -clock clk -min 0.0                             $inputs
set_output_delay -clock clk -max [expr {$clk_period * $port_budget}] $outputs
set_output_delay -clock clk -min 0.0                             $outputs

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
