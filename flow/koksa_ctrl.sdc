# KOKSA control logic constraints

current_design koksa_ctrl

# Clock at 10 MHz
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set async_inputs [get_ports {rst_n aux_gain[*] settle pd}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $async_inputs
set_load 0.010 [all_outputs]

# Derate every cell and net by 5 %, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# rst_n, aux_gain, settle and pd change at any time and are synchronised in
# two stages (reset_sync, gain_meta to gain_sync, settle_meta to settle_sync,
# sleep_sync), so their hold and removal checks are removed. The 10 ns bound
# keeps their skew into the synchronisers small.
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs
# tap_on, fast and sleep drive the preamplifier's switches, which settle over
# many clocks, so a fifth of the period is left for the wire and the switch gate.
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
