// Damaged copy (project-written, tests/cases/dfrbp_model_sync_reset.yaml): gtl_dfrbp_1 with a
// synchronous reset instead of the asynchronous one.  The model-vs-extracted check must fail.
`timescale 1ns/10ps
`celldefine
module gtl_dfrbp_1 (Q, Q_N, CLK, D, RESET_B);
	output Q, Q_N;
	input CLK, D, RESET_B;
	reg notifier;
	wire int_fwire_IQ, int_fwire_d, xcr_0;
	and (int_fwire_d, D, RESET_B);
	buf (xcr_0, 0);
	ihp_dff (int_fwire_IQ, notifier, CLK, int_fwire_d, xcr_0);
	buf (Q, int_fwire_IQ);
	not (Q_N, int_fwire_IQ);
endmodule
`endcelldefine
