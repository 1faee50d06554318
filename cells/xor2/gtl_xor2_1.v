// type: xor2
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : gtl_xor2_1
//   cell_description : 2-input XOR, drive 1 (GoTapLink PRBS7 feedback)
//*****************************************************************

module gtl_xor2_1 (X, A, B);

	output X;
	input A, B;

	// Function

	xor (X, A, B);

	// Timing

	specify
		(A => X) = (0.0,0.0);
		(B => X) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine
