# =============================================================================
# kedri_ctrl.sdc          controller timing constraints
# =============================================================================

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

set period       20.0
set input_share  0.30
set output_share 0.30

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set data_inputs [get_ports {en_req tc_in[*] tc_load settle_cycles[*]}]
set outputs     [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

set_input_delay  -clock clk -max [expr {$period * $input_share}] $data_inputs
set_input_delay  -clock clk -min 0.10 $data_inputs
set_output_delay -clock clk -max [expr {$period * $output_share}] $outputs
set_output_delay -clock clk -min 0.00 $outputs

# -----------------------------------------------------------------------------
# Reset
# -----------------------------------------------------------------------------
# rst_n is asserted and released without regard to clk, and only the two
# synchroniser stages see it. Its recovery there keeps a bound of one period,
# and its removal check is dropped because the second stage takes the release.

set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency $period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
