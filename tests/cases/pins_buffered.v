module notch_spi (rst_n,
    sclk,
    sdi,
    en,
    c,
    d);
 input rst_n;
 input sclk;
 input sdi;
 output en;
 output [4:0] c;
 output [5:0] d;

 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire \d_inverted[5] ;

 sg13g2_dfrbpq_1 \control_en$_DFFE_PN0P_  (.RESET_B(rst_n),
    .D(sdi),
    .Q(net1),
    .CLK(sclk));
 sg13g2_buf_8 rebuffer1 (.A(net1),
    .X(net2));
 sg13g2_dlygate4sd3_1 hold1 (.A(net2),
    .X(net3));
 sg13g2_buf_1 output1 (.A(net3),
    .X(en));
 sg13g2_dfrbpq_1 \cap_code[0]$_DFFE_PN0P_  (.RESET_B(rst_n), .D(net1), .Q(c[0]), .CLK(sclk));
 sg13g2_dfrbpq_1 \cap_code[1]$_DFFE_PN0P_  (.RESET_B(rst_n), .D(c[0]), .Q(c[1]), .CLK(sclk));
 sg13g2_dfrbpq_1 \cap_code[2]$_DFFE_PN0P_  (.RESET_B(rst_n), .D(c[1]), .Q(c[2]), .CLK(sclk));
 sg13g2_dfrbpq_1 \cap_code[3]$_DFFE_PN0P_  (.RESET_B(rst_n), .D(c[2]), .Q(c[3]), .CLK(sclk));
 sg13g2_dfrbpq_1 \cap_code[4]$_DFFE_PN0P_  (.RESET_B(rst_n), .D(c[3]), .Q(c[4]), .CLK(sclk));
 sg13g2_dfrbpq_1 \d[0]$_DFFE_PN0P_  (.RESET_B(rst_n), .D(c[4]), .Q(d[0]), .CLK(sclk));
 sg13g2_dfrbpq_1 \d[1]$_DFFE_PN0P_  (.RESET_B(rst_n), .D(d[0]), .Q(d[1]), .CLK(sclk));
 sg13g2_dfrbpq_1 \d[2]$_DFFE_PN0P_  (.RESET_B(rst_n), .D(d[1]), .Q(d[2]), .CLK(sclk));
 sg13g2_dfrbpq_1 \d[3]$_DFFE_PN0P_  (.RESET_B(rst_n), .D(d[2]), .Q(d[3]), .CLK(sclk));
 sg13g2_dfrbpq_1 \d[4]$_DFFE_PN0P_  (.RESET_B(rst_n), .D(d[3]), .Q(d[4]), .CLK(sclk));
 sg13g2_dfrbpq_1 \d[5]$_DFFE_PN0P_  (.RESET_B(rst_n), .D(d[4]), .Q(net4), .CLK(sclk));
 sg13g2_inv_2 _20_ (.A(net4),
    .Y(\d_inverted[5] ));
 sg13g2_buf_1 output2 (.A(\d_inverted[5] ),
    .X(d[5]));
endmodule
