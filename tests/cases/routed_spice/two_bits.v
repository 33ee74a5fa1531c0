module two_bits (clk,
    rst_n,
    code);
 input clk;
 input rst_n;
 output [1:0] code;

 wire net1;

 sg13g2_tiehi tie (.L_HI(net1));
 sg13g2_dfrbpq_1 \code[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(net1),
    .Q(code[0]),
    .CLK(clk));
 sg13g2_inv_1 clkload0 (.A(clk));
 sg13g2_buf_1 output1 (.A(code[0]),
    .X(code[1]));
endmodule
