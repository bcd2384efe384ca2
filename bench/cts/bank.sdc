# Counter bank timing

create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_delay 0.8 -clock clk [get_ports {load seed[*]}]
set_output_delay 0.8 -clock clk [get_ports {parity[*]}]
set_load 0.01 [all_outputs]
