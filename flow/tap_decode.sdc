current_design tap_decode

# CLOCK
# Virtual: the block is combinational. 20 ns is the detector's stated settling time after a
# SPEED change; TAP, HYST, TAP2 and EN2 are static.
set clk_period 20.0
create_clock -name virtual -period $clk_period

# OUTPUTS
# 15 ns of the 20 ns left to the tap mux and bias mirror to settle after their gates move;
# the analog side has no hold need (min 0).
set out_max 15.0
set_output_delay -max $out_max -clock virtual [all_outputs]
set_output_delay -min 0.0 -clock virtual [all_outputs]
# a switch's input inverter in the mux (1 um PMOS, 0.5 um NMOS, about 4 fF) and its run across
# the mux, taken as 20 fF; each channel's mux alike
set_load 0.020 [get_ports {sel[*] sel2[*]}]
# 14 switch gates of 1/0.13 um in the bias mirror (about 2.6 fF each) plus 15 fF of wire;
# channel B's mirror has the same 14 on FAST2 and on FAST2B
set_load 0.050 [get_ports {fast fastb fast2 fast2b}]
# ON2: the NMOS drain switch of each of channel B's two base units (1/0.13 um, 2 x 2.6 fF) and
# the flag gate's NAND input (NMOS 1.5 um + PMOS 2 um at L 0.13 um, 3.5 x 2.6 = 9.1 fF), 14.3 fF,
# plus 15 fF of wire: 30 fF. ON2B: the two PMOS switches (5.2 fF) on the same run, taken as
# 30 fF too.
set_load 0.030 [get_ports {on2 on2b}]

# STATIC INPUTS
# TAP, HYST, SPEED, TAP2 and EN2 come from the kit's sg13g2_inv_1; 1 ns bounds that inverter
# and its wire at the slow corner, and an edge may come as early as the clock (min 0).
set static_in [get_ports {tap[*] hyst[*] speed tap2[*] en2}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $static_in
set_input_delay -max 1.0 -clock virtual $static_in
set_input_delay -min 0.0 -clock virtual $static_in

# FLAG AND FLAG2
# FLAG is channel A's output, from its buffer's second inverter (NMOS 1.5 um, PMOS 3 um,
# L 0.13 um) into 50 fF beside this block; FLAG2 is channel B's, from the flag gate's output
# inverter of the same sizes into the same 50 fF. sg13g2_inv_2 has about that NMOS (1.48 um) and
# a weaker PMOS (2.24 um): an edge no faster than the flag's, and its delay into the 50 fF counts
# against the budget.
set flags [get_ports {flag flag2}]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y $flags
set_load 0.050 $flags
# A flag changes at any moment, so it has no slot in the 20 ns frame. Budget: 2 ns from the flag
# to its mux gates, half the 4 ns fast-mode delay, so that the shift holds before the detector can
# answer a rail that turns back; the other half is for the mux and VTAP to settle on the new tap
# (T16: 0.55 kOhm into 0.4 pF, 0.2 ns). Its input delay puts its edge 2 ns before the outputs
# are due (20 - 15 ns); hold is met by any arrival after the edge (min 0).
set flag_budget 2.0
set_input_delay -max [expr {$clk_period - $out_max - $flag_budget}] -clock virtual $flags
set_input_delay -min 0.0 -clock virtual $flags

# DERATE
# 5 % on cells and wires at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
