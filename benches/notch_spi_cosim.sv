`timescale 1ns / 1ps
// the interface inside ngspice's d_cosim, with one input and one output vector because the port order is
// not kept; the instance lists each vector most significant bit first
module notch_spi_cosim (
    input  logic [ 3:0] pins_in,
    output logic [12:0] pins_out
);

  notch_spi interface_core (
      .rst_n(pins_in[3]),
      .cs_n (pins_in[2]),
      .sclk (pins_in[1]),
      .sdi  (pins_in[0]),
      .sdo  (pins_out[12]),
      .en   (pins_out[11]),
      .c    (pins_out[10:6]),
      .d    (pins_out[5:0])
  );

endmodule
