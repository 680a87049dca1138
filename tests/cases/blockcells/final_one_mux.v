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

 wire _0_;

 uptide_dfe_1 \q[0]$_DFFE_PP_  (.CLK(clk),
    .D(d[0]),
    .DE(load),
    .Q(q[0]));
 sg13g2_mux2_1 _1_ (.A0(q[1]),
    .A1(d[1]),
    .S(load),
    .X(_0_));
 sg13g2_dfrbpq_1 \q[1]$_DFF_P_  (.CLK(clk),
    .D(_0_),
    .RESET_B(1'b1),
    .Q(q[1]));
 sg13g2_dfrbpq_1 \seen$_DFF_PN0_  (.CLK(clk),
    .D(load),
    .RESET_B(rst_n),
    .Q(seen));
endmodule
