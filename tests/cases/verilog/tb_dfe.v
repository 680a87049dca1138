// Clocks a one and then a zero through uptide_dfe_1 and prints every change of Q.
`timescale 1ns/1ps
module tb_dfe;
	reg CLK = 1'b0, D = 1'b0, DE = 1'b1;
	wire Q;

	uptide_dfe_1 dut (.CLK(CLK), .D(D), .DE(DE), .Q(Q));

	always @(Q)
		$display("Q %b at %0.3f", Q, $realtime);

	initial begin
		#1 D = 1'b1;
		#19 CLK = 1'b1;
		#20 CLK = 1'b0;
		#5 D = 1'b0;
		#15 CLK = 1'b1;
		#20 $finish;
	end
endmodule
