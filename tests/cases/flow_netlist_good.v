module seq (clk,
    d,
    q);
 input clk;
 input [1:0] d;
 output q;

 wire \count[0] ;
 wire n1;
 wire n2;

 sg13g2_inv_1 _1_ (.A(d[1]),
    .Y(n1));
 sg13g2_dfrbpq_1 \count[0]$_DFF_  (.RESET_B(1'b1),
    .D(n1),
    .Q(\count[0] ),
    .CLK(clk));
 sg13g2_dfrbp_1 _2_ (.CLK(clk),
    .D(\count[0] ),
    .Q(n2),
    .Q_N(),
    .RESET_B(d[0]));
 sg13g2_fill_1 FILLER_0_0 ();
 assign q = n2;
endmodule
