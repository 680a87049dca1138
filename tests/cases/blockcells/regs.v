// Two enable bits and one reset bit.
module regs (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       load,
  input  wire [1:0] d,
  output reg  [1:0] q,
  output reg        seen
);

  always @(posedge clk)
    if (load) q <= d;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) seen <= 1'b0;
    else seen <= load;

endmodule
