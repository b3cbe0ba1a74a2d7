// Two-bit select with enable, in the form the flow writes
module small (en,
    d,
    y);
 input en;
 input [1:0] d;
 output [1:0] y;

 wire _0_;
 wire \net[1] ;

 sg13g2_inv_1 _1_ (.Y(_0_),
    .A(en));
 sg13g2_nor2_1 _2_ (.A(_0_),
    .B(d[0]),
    .Y(y[0]));
 sg13g2_and2_1 _3_ (.X(\net[1] ),
    .A(en),
    .B(d[1]));
 sg13g2_buf_1 output1 (.A(\net[1] ),
    .X(y[1]));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_decap_4 FILLER_0_1 ();
endmodule
