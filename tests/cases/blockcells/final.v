module regs (clk,
    load,
    rst_n,
    seen,
    d,
    q);
 input clk;
 input load;
 input rst_n;
 output seen;
 input [1:0] d;
 output [1:0] q;

 wire net1;
 wire clknet_0_clk;

 sg13g2_buf_4 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 uptide_dfe_1 \q[0]$_DFFE_PP_  (.CLK(clknet_0_clk),
    .D(d[0]),
    .DE(net1),
    .Q(q[0]));
 uptide_dfe_1 \q[1]$_DFFE_PP_  (.CLK(clknet_0_clk),
    .D(d[1]),
    .DE(net1),
    .Q(q[1]));
 sg13g2_dfrbpq_1 \seen$_DFF_PN0_  (.CLK(clknet_0_clk),
    .D(net1),
    .RESET_B(rst_n),
    .Q(seen));
 sg13g2_buf_1 input1 (.A(load),
    .X(net1));
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
