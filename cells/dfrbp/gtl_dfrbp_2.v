// type: dfrbp
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : gtl_dfrbp_2
//   cell_description : D flip-flop, rising CLK, active-low asynchronous
//                      reset RESET_B, outputs Q and Q_N, drive 2 (GoTapLink)
//*****************************************************************

module gtl_dfrbp_2 (Q, Q_N, CLK, D, RESET_B);

	output Q, Q_N;
	input CLK, D, RESET_B;
	reg notifier;

	// Function

	wire int_fwire_IQ, int_fwire_IQN, int_fwire_r;
	wire xcr_0;

	not (int_fwire_r, RESET_B);
	buf (xcr_0, 0);
	ihp_dff_r (int_fwire_IQ, notifier, CLK, D, int_fwire_r, xcr_0);
	buf (Q, int_fwire_IQ);
	not (int_fwire_IQN, int_fwire_IQ);
	buf (Q_N, int_fwire_IQN);

	// Timing

	specify
		(negedge RESET_B => (Q : 1'b0)) = (0.0,0.0);
		(posedge CLK => (Q : D)) = (0.0,0.0);
		(negedge RESET_B => (Q_N : 1'b0)) = (0.0,0.0);
		(posedge CLK => (Q_N : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier);
		$width (negedge RESET_B, 0.0, 0, notifier);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
	endspecify

endmodule
`endcelldefine
