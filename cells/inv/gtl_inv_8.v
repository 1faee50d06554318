// type: inv
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : gtl_inv_8
//   cell_description : Inverter, drive 8 (GoTapLink pre-driver)
//*****************************************************************

module gtl_inv_8 (Y, A);

	output Y;
	input A;

	// Function

	not (Y, A);

	// Timing

	specify
		(posedge A => (Y : A)) = (0.0,0.0);
		(negedge A => (Y : A)) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine
