// One enable bit named in the RTL and one inferred.
module regs (
  input  wire clk,
  input  wire load,
  input  wire d,
  output wire q0,
  output reg  q1
);

  uptide_dfe_1 held (.CLK(clk), .D(d), .DE(load), .Q(q0));

  always @(posedge clk)
    if (load) q1 <= d;

endmodule
