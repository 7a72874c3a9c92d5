# ridge_counter: timing constraints (2.5 MHz core clock, ihp-sg13g2 standard cells).
set clk_period 400.0

create_clock -name clk -period $clk_period [get_ports clk]
# Jitter of the macro's clock, on setup only: launch and capture share an edge in a hold check.
set_clock_uncertainty -setup 1.0 [get_clocks clk]

# OBS leaves a flip-flop of the macro on the falling CLK edge: it reaches the counter half a
# period after the rising edge that samples the previous bit, and stays until the next fall.
set_input_delay [expr {$clk_period / 2}] -clock clk [get_ports obs]
# START comes from a rising-edge register of the macro. RST_N's release is timed (recovery and
# removal) like a data input from such a register: the macro must release it in step with CLK.
set_input_delay [expr {$clk_period * 0.2}] -clock clk [get_ports {start rst_n}]
# COUNT and DONE are read by rising-edge registers of the macro: a fifth of the period is theirs.
set_output_delay [expr {$clk_period * 0.2}] -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# 5% on every delay, early and late, on top of the slow and fast Liberty corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
