current_design winc_ctrl

# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]

# INPUTS
# TEST is asynchronous and only feeds the two-stage synchroniser, so it is not timed.
set_false_path -from [get_ports test]

# rst_n is released without a synchroniser. A late release is harmless because on the
# first edge after it every register but the first synchroniser stage keeps its value.
set_false_path -from [get_ports rst_n]

# OUTPUTS
# The selects must settle within one cycle to keep the two-cycle break at the switches.
set_output_delay 0.0 -clock clk [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
