# =============================================================================
# constraint.sdc  Timing constraints of range_ctrl
# =============================================================================

current_design range_ctrl

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

set clk_period 10.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# -----------------------------------------------------------------------------
# Port environment
# -----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------

set_output_delay -clock clk -max 2.0 [get_ports {range boot_dis ready}]
set_output_delay -clock clk -min 0.0 [get_ports {range boot_dis ready}]

# -----------------------------------------------------------------------------
# Asynchronous inputs
# -----------------------------------------------------------------------------

# rst_n is asserted at any time and released through range_ctrl's own
# two-flop reset synchroniser, so no path from the pin is timed. The
# synchroniser's output to the other registers is timed as usual.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# range_req and boot_dis_req are asynchronous and land only on two-flop
# synchronisers, so hold is not checked and one period bounds the wire. Their
# zero input delay ties them to clk, because check_setup otherwise counts the
# first stages as unconstrained.
set_input_delay -clock clk 0.0 [get_ports {range_req boot_dis_req}]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {range_req boot_dis_req}]
set_false_path -hold -from [get_ports {range_req boot_dis_req}]
