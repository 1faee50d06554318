# gtl_inv_1's Verilog model replaced by a buffer: ngspice on the extracted netlist disagrees.
case: inv_model_buffer
cell: gtl_inv_1
verilog: gtl_inv_1_buffer_model.v
check: sim
