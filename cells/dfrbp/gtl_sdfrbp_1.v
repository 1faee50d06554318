// type: sdfrbp
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : gtl_sdfrbp_1
//   cell_description : scan D flip-flop (SCE = 1 selects SCD), rising CLK,
//                      active-low asynchronous reset RESET_B, outputs Q and
//                      Q_N, drive 1 (GoTapLink)
//*****************************************************************

module gtl_sdfrbp_1 (Q, Q_N, CLK, D, RESET_B, SCD, SCE);

	output Q, Q_N;
	input CLK, D, RESET_B, SCD, SCE;
	reg notifier;

	// Function

	wire int_fwire_d, int_fwire_IQ, int_fwire_IQN, int_fwire_r;
	wire xcr_0;

	ihp_mux2 (int_fwire_d, D, SCD, SCE);
	not (int_fwire_r, RESET_B);
	buf (xcr_0, 0);
	ihp_dff_r (int_fwire_IQ, notifier, CLK, int_fwire_d, int_fwire_r, xcr_0);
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
		$setuphold (posedge CLK, posedge SCD, 0.0, 0.0, notifier);
		$setuphold (posedge CLK, negedge SCD, 0.0, 0.0, notifier);
		$setuphold (posedge CLK, posedge SCE, 0.0, 0.0, notifier);
		$setuphold (posedge CLK, negedge SCE, 0.0, 0.0, notifier);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier);
		$width (negedge RESET_B, 0.0, 0, notifier);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
	endspecify

endmodule
`endcelldefine
