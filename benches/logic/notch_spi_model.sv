// reference register map of the trim interface, driven one transaction at a time
module notch_spi_model;

  localparam logic [6:0] CONTROL = 7'h00;
  localparam logic [6:0] CAP = 7'h01;
  localparam logic [6:0] MANUAL = 7'h02;
  localparam logic [6:0] TABLE_FIRST = 7'h20;
  localparam logic [6:0] TABLE_LAST = 7'h3f;
  localparam logic [6:0] IDENTIFICATION = 7'h7f;
  localparam logic [7:0] IDENTITY = 8'h4e;
  localparam logic [5:0] MIDSCALE = 6'd32;

  logic enable;
  logic auto_mode;
  logic [4:0] cap;
  logic [5:0] manual;
  logic [5:0] entries[32];

  task automatic reset();
    enable = 1'b0;
    auto_mode = 1'b0;
    cap = '0;
    manual = MIDSCALE;
    for (int k = 0; k < 32; k++) entries[k] = MIDSCALE;
  endtask

  function automatic logic is_table(input logic [6:0] address);
    return address >= TABLE_FIRST && address <= TABLE_LAST;
  endfunction

  function automatic logic is_defined(input logic [6:0] address);
    return address == CONTROL || address == CAP || address == MANUAL || is_table(address) || address == IDENTIFICATION;
  endfunction

  function automatic logic [7:0] read(input logic [6:0] address);
    logic [7:0] value;
    value = 8'h00;
    if (address == CONTROL) value[1:0] = {auto_mode, enable};
    else if (address == CAP) value[4:0] = cap;
    else if (address == MANUAL) value[5:0] = manual;
    else if (is_table(address)) value[5:0] = entries[address - TABLE_FIRST];
    else if (address == IDENTIFICATION) value = IDENTITY;
    return value;
  endfunction

  task automatic write(input logic [6:0] address, input logic [7:0] data);
    if (address == CONTROL) {auto_mode, enable} = data[1:0];
    else if (address == CAP) cap = data[4:0];
    else if (address == MANUAL) manual = data[5:0];
    else if (is_table(address)) entries[address - TABLE_FIRST] = data[5:0];
  endtask

  // analog pins as {en, c, d}
  function automatic logic [11:0] pins();
    return {enable, cap, auto_mode ? entries[cap] : manual};
  endfunction

endmodule
