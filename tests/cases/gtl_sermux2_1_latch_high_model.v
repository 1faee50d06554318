// Damaged copy (project-written, tests/cases/sermux_model_latch_high.yaml): gtl_sermux2_1 with
// its D1 latch transparent while CLK = 1.  The model-vs-extracted check must fail.
`timescale 1ns/10ps
`celldefine
module gtl_sermux2_1 (Z, D0, D1, CLK);
	output Z;
	input D0, D1, CLK;
	reg notifier;
	wire int_fwire_L;
	ihp_latch (int_fwire_L, notifier, CLK, D1);
	ihp_mux2 (Z, D0, int_fwire_L, CLK);
endmodule
`endcelldefine
