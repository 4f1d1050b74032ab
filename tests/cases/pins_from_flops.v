module notch_spi(c, rst_n, sclk, sdi, en, d);
  output [4:0] c;
  wire [4:0] c;
  input rst_n;
  wire rst_n;
  input sclk;
  wire sclk;
  input sdi;
  wire sdi;
  output en;
  wire en;
  output [5:0] d;
  wire [5:0] d;
  wire [4:0] cap_code;
  wire [15:0] frame;
  sg13g2_dfrbpq_1 _01_ (
    .CLK(sclk),
    .D(sdi),
    .Q(en),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 _02_ (.CLK(sclk), .D(en), .Q(cap_code[0]), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 _03_ (.CLK(sclk), .D(cap_code[0]), .Q(cap_code[1]), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 _04_ (.CLK(sclk), .D(cap_code[1]), .Q(cap_code[2]), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 _05_ (.CLK(sclk), .D(cap_code[2]), .Q(cap_code[3]), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 _06_ (.CLK(sclk), .D(cap_code[3]), .Q(cap_code[4]), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 _07_ (.CLK(sclk), .D(c[4]), .Q(d[0]), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 _08_ (.CLK(sclk), .D(d[0]), .Q(d[1]), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 _09_ (.CLK(sclk), .D(d[1]), .Q(d[2]), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 _10_ (.CLK(sclk), .D(d[2]), .Q(d[3]), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 _11_ (.CLK(sclk), .D(d[3]), .Q(d[4]), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 _12_ (.CLK(sclk), .D(d[4]), .Q(d[5]), .RESET_B(rst_n));
  assign c = cap_code;
  assign frame[15:0] = { 1'b0, cap_code, d[5:2], d[1], 1'h1, 4'b0 };
endmodule
