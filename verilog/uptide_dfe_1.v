// Positive-edge D flip-flop with data enable, function only.
`timescale 1ns/1ps
`celldefine
module uptide_dfe_1 (CLK, D, DE, Q);
	input CLK, D, DE;
	output Q;
	reg Q;

	initial Q = 1'b0;

	always @(posedge CLK)
		Q <= DE ? D : Q;
endmodule
`endcelldefine
