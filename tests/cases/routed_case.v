module small_ctrl (clk,
    rst_n,
    ready,
    q);
 input clk;
 input rst_n;
 output ready;
 input [1:0] q;

 wire _0_;
 wire net1;
 wire \state[0] ;
 wire clknet_0_clk;

 sg13g2_buf_4 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 sg13g2_nand2_1 _1_ (.Y(_0_),
    .A(q[0]),
    .B(q[1]));
 sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(_0_),
    .Q(\state[0] ),
    .CLK(clknet_0_clk));
 sg13g2_tiehi \state[0]$_DFF_PN0__1  (.L_HI(net1));
 sg13g2_inv_1 clkload0 (.A(clknet_0_clk));
 sg13g2_buf_1 output1 (.A(\state[0] ),
    .X(ready));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_fill_1 FILLER_0_2 ();
 sg13g2_fill_1 FILLER_1_0 ();
endmodule
