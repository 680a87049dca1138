module regs (clk,
    load,
    rst_n,
    d,
    q);
 input clk;
 input load;
 input rst_n;
 input [1:0] d;
 output [1:0] q;

 wire _0_;
 wire _1_;

 sg13g2_mux2_1 _2_ (.A0(q[0]),
    .A1(d[0]),
    .S(load),
    .X(_0_));
 sg13g2_mux2_1 _3_ (.A0(q[1]),
    .A1(d[1]),
    .S(load),
    .X(_1_));
 sg13g2_dfrbpq_1 \q[0]$_DFF_PN0_  (.CLK(clk),
    .D(_0_),
    .RESET_B(rst_n),
    .Q(q[0]));
 sg13g2_dfrbpq_1 \q[1]$_DFF_PN0_  (.CLK(clk),
    .D(_1_),
    .RESET_B(rst_n),
    .Q(q[1]));
endmodule
