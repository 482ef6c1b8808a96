# ----------------------------------------------------------------------------
# constraint.sdc    self-test clock, ports and derate
# ----------------------------------------------------------------------------

current_design acacia_bist

set clk_period 2.5

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# ============================================================================
# Ports
# ============================================================================

# dout is held from the end of one sae to the next, so it is stable for at
# least a phase before the sampling edge. The budget below is that of an
# ordinary synchronous input.
set_input_delay  [expr {0.3 * $clk_period}] -clock clk [get_ports {dout[*]}]
set_input_delay  [expr {0.3 * $clk_period}] -clock clk [get_ports {test rst_n ready}]
set_output_delay [expr {0.3 * $clk_period}] -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# ============================================================================
# On-chip variation
# ============================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05
