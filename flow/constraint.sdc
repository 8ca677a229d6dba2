# ----------------------------------------------------------------------------------------------------------
# constraint.sdc: timing constraints of numir_ctrl
# ----------------------------------------------------------------------------------------------------------
current_design numir_ctrl

# Clock
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

# Derate, both corners
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DATA from the SoC, launched on the rising edge
set_input_delay -clock clk -max 1.0 [get_ports data]
set_input_delay -clock clk -min 0.2 [get_ports data]

# DQ steady 1 ns either side of every rising edge
set_output_delay -clock clk -max  1.0 [get_ports dq]
set_output_delay -clock clk -min -1.0 [get_ports dq]

# TEST is a static mode pin and does not switch in operation.
set_false_path -from [get_ports test]

# RST_N asserts asynchronously and only reaches the synchroniser, whose two flops take its release on a clock
# edge. The recovery and removal checks of the internal reset, from the synchroniser to the other flops, stay timed.
set_false_path -from [get_ports rst_n] -to [get_pins rst_sync*/RESET_B]
