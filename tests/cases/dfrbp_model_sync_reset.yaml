# gtl_dfrbp_1's Verilog model with a SYNCHRONOUS reset (RESET_B only acts at a rising CLK edge):
# the sequential vectors assert RESET_B with CLK low and with CLK high between edges, so ngspice on
# the extracted (asynchronous-reset) layout must disagree with this model.
case: dfrbp_model_sync_reset
cell: gtl_dfrbp_1
verilog: gtl_dfrbp_1_sync_reset_model.v
check: sim
