current_design sequencer

# CLOCK
# 100 MHz is the fastest tester clock.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# PORTS
set_input_delay [expr {0.2 * $clk_period}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
