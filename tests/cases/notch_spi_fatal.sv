// trim interface that ends the simulation through $fatal
module notch_spi (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       cs_n,
    input  logic       sdi,
    output logic       sdo,
    output logic       en,
    output logic [4:0] c,
    output logic [5:0] d
);
  assign sdo = 1'b0;
  assign en = 1'b0;
  assign c = '0;
  assign d = 6'd32;

  initial #200 $fatal(1, "stopped");
endmodule
