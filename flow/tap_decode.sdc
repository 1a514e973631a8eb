current_design tap_decode

# CLOCK
# Virtual: the block is combinational. 20 ns is the detector's stated settling time after a
# SPEED change; TAP is static.
set clk_period 20.0
create_clock -name virtual -period $clk_period

# INPUTS
# TAP and SPEED come from the kit's sg13g2_inv_1; 1 ns bounds that inverter and its wire at the
# slow corner, and an edge may come as early as the clock (min 0).
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [all_inputs]
set_input_delay -max 1.0 -clock virtual [all_inputs]
set_input_delay -min 0.0 -clock virtual [all_inputs]

# OUTPUTS
# 15 ns of the 20 ns left to the tap mux and bias mirror to settle after their gates move;
# the analog side has no hold need (min 0).
set_output_delay -max 15.0 -clock virtual [all_outputs]
set_output_delay -min 0.0 -clock virtual [all_outputs]
# a 4 um transmission-gate gate and its run across the mux, about 20 fF
set_load 0.020 [get_ports {sel[*] selb[*]}]
# 14 switch gates of 1/0.13 um in the bias mirror (about 2.6 fF each) plus 15 fF of wire
set_load 0.050 [get_ports {fast fastb}]

# DERATE
# 5 % on cells and wires at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
