// trim interface with a syntax error
module notch_spi (
    input  logic rst_n,
    output logic sdo
);
  assign sdo = rst_n
endmodule
