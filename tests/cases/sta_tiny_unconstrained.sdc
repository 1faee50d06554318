# DELIBERATE TEST BUG: sta_tiny_ok.sdc without the output's delay (the endpoint Q is unconstrained;
# the flop's D input stays timed, so the slacks are finite).
create_clock -name clk -period 2.0 [get_ports CLK]
set_input_delay 0.2 -clock clk [get_ports {D RESET_B}]
set_load 0.005 [get_ports Q]
