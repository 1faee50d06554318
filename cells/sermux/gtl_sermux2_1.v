// type: sermux2
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : gtl_sermux2_1
//   cell_description : 2:1 serialiser latch-mux, drive 1 (GoTapLink)
//                      Z = CLK ? L : D0, L = D1 latched while CLK = 0
//                      (transparent low, holds from the rising CLK edge)
//*****************************************************************

module gtl_sermux2_1 (Z, D0, D1, CLK);

	output Z;
	input D0, D1, CLK;
	reg notifier;

	// Function

	wire int_fwire_clkn, int_fwire_L;

	not (int_fwire_clkn, CLK);
	ihp_latch (int_fwire_L, notifier, int_fwire_clkn, D1);
	ihp_mux2 (Z, D0, int_fwire_L, CLK);

	// Timing

	specify
		(D0 => Z) = (0.0,0.0);
		(posedge CLK => (Z : D1)) = (0.0,0.0);
		(negedge CLK => (Z : D0)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D1, 0.0, 0.0, notifier);
		$setuphold (posedge CLK, negedge D1, 0.0, 0.0, notifier);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
	endspecify

endmodule
`endcelldefine
