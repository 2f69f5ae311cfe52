current_design culvref_trim

# The decoder has no clock. A virtual clock stands for the register that drives TRIM and RST_N
# and for the level shifters' settling, so that the input-to-output paths are timed.
set period 10.0
create_clock -name vclk -period $period
set_input_delay [expr {0.3 * $period}] -clock vclk [all_inputs]
set_output_delay [expr {0.3 * $period}] -clock vclk [all_outputs]

# driver and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# each select drives a shifter's input inverter and its 4 um thick-oxide pull-down
set_load 0.025 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
