# Issue 5: our gtl_inv_8 model made a buffer in the gate-level simulation of the routed block
# (TAP3 and TAP3_N leave through it).  The routed-netlist PRBS7 check must fail.
case: pnr_gls_model_buffer
check: pnr_gls
model: [gtl_inv_8, "not (Y, A);", "buf (Y, A);"]
