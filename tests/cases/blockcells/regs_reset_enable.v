// Two enable bits with a reset, which the flop mapping of today can only build from a kit flop and a mux.
module regs (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       load,
  input  wire [1:0] d,
  output reg  [1:0] q
);

  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 2'b00;
    else if (load) q <= d;

endmodule
