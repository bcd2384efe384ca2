# weft fan-out block constraints
create_clock -name clk -period 10 [get_ports CLK]
set_input_transition 0.1224745 [get_ports CLK]
set_load 0.002 [all_outputs]
set_propagated_clock [all_clocks]
