# gtl_sermux2_1's Verilog model with the retiming latch on the wrong phase (transparent while
# CLK = 1): Z then follows D1 during the high half instead of holding the bit captured at the
# rising edge, so ngspice on the extracted layout must disagree with this model.
case: sermux_model_latch_high
cell: gtl_sermux2_1
verilog: gtl_sermux2_1_latch_high_model.v
check: sim
