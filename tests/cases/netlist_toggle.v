module toggle (clk,
    rst_n,
    q);
 input clk;
 input rst_n;
 output [1:0] q;

 wire \state[0] ;
 wire net1;

 sg13g2_inv_1 _1_ (.Y(net1),
    .A(\state[0] ));
 sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(net1),
    .Q(\state[0] ),
    .CLK(clk));
 sg13g2_inv_1 out0 (.A(net1),
    .Y(q[0]));
 sg13g2_tiehi tie (.L_HI(q[1]));
 sg13g2_inv_1 load (.A(clk));
endmodule
