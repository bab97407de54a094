current_design ctrl

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ports
set_input_delay -max 20 -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max 20 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# Every input is asynchronous to clk, so hold is not checked on them and only
# their setup bound stands. The sequence reads them through two-flop
# synchronisers, por_n is released through reset_sync, and the clock gate's
# latch takes the raw levels on purpose.
set_false_path -hold -from $inputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
