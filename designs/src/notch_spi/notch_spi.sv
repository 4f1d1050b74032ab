// spi mode 0 trim interface of the notch: codes, calibration table and the analog pins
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

  localparam logic [6:0] ADDR_CONTROL = 7'h00;
  localparam logic [6:0] ADDR_CAP = 7'h01;
  localparam logic [6:0] ADDR_MANUAL = 7'h02;
  localparam logic [1:0] TABLE_PAGE = 2'b01;
  localparam logic [6:0] ADDR_ID = 7'h7f;
  localparam logic [7:0] ID_VALUE = 8'h4e;
  localparam logic [5:0] DAC_MIDSCALE = 6'd32;
  localparam logic [4:0] LAST_EDGE = 5'd15;
  localparam logic [4:0] ADDRESS_EDGE = 5'd7;
  localparam logic [4:0] FRAME_DONE = 5'd16;

  // frame state is held clear while cs_n is high, so a short frame leaves nothing behind
  logic frame_rst_n;
  assign frame_rst_n = rst_n & ~cs_n;

  logic [4:0] count;
  logic [14:0] shift;

  always_ff @(posedge sclk or negedge frame_rst_n) begin
    if (!frame_rst_n) begin
      count <= '0;
      shift <= '0;
    end else if (count != FRAME_DONE) begin
      count <= count + 5'd1;
      shift <= {shift[13:0], sdi};
    end
  end

  // decode of the frame on its 16th rising edge, with the last bit straight from sdi
  logic [15:0] frame;
  logic write;
  logic [6:0] address;
  logic [7:0] data;

  assign frame = {shift, sdi};
  assign write = (count == LAST_EDGE) && !frame[15];
  assign address = frame[14:8];
  assign data = frame[7:0];

  // registers
  logic control_en;
  logic control_auto;
  logic [4:0] cap_code;
  logic [5:0] manual_code;
  logic [31:0][5:0] table_code;

  // register contents as they stand after this edge
  logic next_en;
  logic next_auto;
  logic [4:0] next_cap;
  logic [5:0] next_manual;
  logic [5:0] next_entry;
  logic table_write;

  assign table_write = write && address[6:5] == TABLE_PAGE;

  logic control_write;
  logic cap_write;
  logic manual_write;

  assign control_write = write && address == ADDR_CONTROL;
  assign cap_write = write && address == ADDR_CAP;
  assign manual_write = write && address == ADDR_MANUAL;

  assign next_en = control_write ? data[0] : control_en;
  assign next_auto = control_write ? data[1] : control_auto;
  assign next_cap = cap_write ? data[4:0] : cap_code;
  assign next_manual = manual_write ? data[5:0] : manual_code;
  assign next_entry = table_write && address[4:0] == next_cap ? data[5:0] : table_code[next_cap];

  // registers and the analog pins load on the same edge, so en, c and d never show a mixed code
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      control_en <= 1'b0;
      control_auto <= 1'b0;
      cap_code <= '0;
      manual_code <= DAC_MIDSCALE;
      table_code <= {32{DAC_MIDSCALE}};
      en <= 1'b0;
      c <= '0;
      d <= DAC_MIDSCALE;
    end else if (write) begin
      control_en <= next_en;
      control_auto <= next_auto;
      cap_code <= next_cap;
      manual_code <= next_manual;
      if (table_write) table_code[address[4:0]] <= data[5:0];
      en <= next_en;
      c <= next_cap;
      d <= next_auto ? next_entry : next_manual;
    end
  end

  // read path: the register is captured once the address is in, then shifted out on falling edges
  function automatic logic [7:0] register_value(input logic [6:0] where);
    if (where == ADDR_CONTROL) return {6'b0, control_auto, control_en};
    if (where == ADDR_CAP) return {3'b0, cap_code};
    if (where == ADDR_MANUAL) return {2'b0, manual_code};
    if (where[6:5] == TABLE_PAGE) return {2'b0, table_code[where[4:0]]};
    if (where == ADDR_ID) return ID_VALUE;
    return 8'h00;
  endfunction

  logic reading;
  logic [7:0] read_data;

  always_ff @(posedge sclk or negedge frame_rst_n) begin
    if (!frame_rst_n) begin
      reading <= 1'b0;
      read_data <= '0;
    end else if (count == ADDRESS_EDGE) begin
      reading <= shift[6];
      read_data <= register_value({shift[5:0], sdi});
    end
  end

  // after rising edges 8 to 15 the count's low bits select data bits 7 down to 0
  always_ff @(negedge sclk or negedge frame_rst_n) begin
    if (!frame_rst_n) sdo <= 1'b0;
    else if (reading && count[4:3] == 2'b01) sdo <= read_data[~count[2:0]];
    else sdo <= 1'b0;
  end

endmodule
