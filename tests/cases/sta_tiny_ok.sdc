# sta_tiny fully constrained: one clock, every input and output delayed against it.
create_clock -name clk -period 2.0 [get_ports CLK]
set_input_delay 0.2 -clock clk [get_ports {D RESET_B}]
set_output_delay 0.2 -clock clk [get_ports Q]
set_load 0.005 [get_ports Q]
