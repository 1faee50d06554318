// type: dfrbp
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : gtl_dfrbpq_2
//   cell_description : D flip-flop, rising CLK, active-low asynchronous
//                      reset RESET_B, output Q, drive 2 (GoTapLink)
//*****************************************************************

module gtl_dfrbpq_2 (Q, CLK, D, RESET_B);

	output Q;
	input CLK, D, RESET_B;
	reg notifier;

	// Function

	wire int_fwire_IQ, int_fwire_r;
	wire xcr_0;

	not (int_fwire_r, RESET_B);
	buf (xcr_0, 0);
	ihp_dff_r (int_fwire_IQ, notifier, CLK, D, int_fwire_r, xcr_0);
	buf (Q, int_fwire_IQ);

	// Timing

	specify
		(negedge RESET_B => (Q : 1'b0)) = (0.0,0.0);
		(posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier);
		$width (negedge RESET_B, 0.0, 0, notifier);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
	endspecify

endmodule
`endcelldefine
