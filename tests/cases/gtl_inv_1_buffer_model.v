// Damaged model: gtl_inv_1 written as a buffer.  The model-vs-extracted check must fail.
`timescale 1ns/10ps
module gtl_inv_1 (Y, A);
	output Y;
	input A;
	buf (Y, A);
endmodule
