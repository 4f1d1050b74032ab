`timescale 1ns / 1ps

module notch_spi_tb;

  // 50 MHz sclk
  localparam int HALF = 10;
  localparam int SETTLE = 1;
  localparam int SEED = 7001;
  localparam int RANDOM_FRAMES = 400;
  localparam int WATCHDOG_NS = 5_000_000;

  localparam logic [6:0] CONTROL = 7'h00;
  localparam logic [6:0] CAP = 7'h01;
  localparam logic [6:0] MANUAL = 7'h02;
  localparam logic [6:0] TABLE_FIRST = 7'h20;
  localparam logic [6:0] IDENTIFICATION = 7'h7f;

  // directed values
  logic [7:0] control_values[6] = '{8'h01, 8'h02, 8'h03, 8'hfc, 8'hff, 8'h00};
  logic [7:0] manual_values[8] = '{8'd0, 8'd63, 8'd21, 8'd42, 8'hff, 8'hc0, 8'h7f, 8'd32};
  logic [6:0] undefined_addresses[10] = '{7'h03, 7'h04, 7'h08, 7'h10, 7'h1f, 7'h40, 7'h41, 7'h5f, 7'h60, 7'h7e};
  int short_edges[3] = '{1, 8, 15};
  int long_edges[14] = '{17, 18, 19, 20, 21, 22, 23, 24, 32, 33, 47, 48, 49, 64};
  logic [7:0] cap_sequence[9] = '{8'd0, 8'd31, 8'd1, 8'd30, 8'd16, 8'd15, 8'd5, 8'hc6, 8'd5};

  logic rst_n;
  logic sclk;
  logic cs_n;
  logic sdi;
  wire sdo;
  wire en;
  wire [4:0] c;
  wire [5:0] d;

  notch_spi dut (.rst_n(rst_n), .sclk(sclk), .cs_n(cs_n), .sdi(sdi), .sdo(sdo), .en(en), .c(c), .d(d));
  notch_spi_model model ();

  string case_name = "start";
  int frames = 0;
  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  integer seed = SEED;

  // analog pins as {en, c, d}
  wire [11:0] pin_state = {en, c, d};

  // en, c and d may move only within SETTLE of a commit edge or a reset
  logic watching = 1'b0;
  logic moving = 1'b0;

  task automatic fail(input string text);
    failures++;
    $display("logic fail [%s] %s at %0d ns", case_name, text, $time);
  endtask

  function automatic string describe(input logic [11:0] pins);
    return $sformatf("en %b c %0d d %0d", pins[11], pins[10:6], pins[5:0]);
  endfunction

  task automatic check_pins(input string when);
    logic [11:0] expected;
    expected = model.pins();
    checks++;
    if (pin_state !== expected) fail($sformatf("pins %s: %s, expected %s", when, describe(pin_state), describe(expected)));
  endtask

  task automatic check_sdo(input string when, input logic expected);
    checks++;
    if (sdo !== expected) fail($sformatf("sdo %s is %b, expected %b", when, sdo, expected));
  endtask

  always @(pin_state) if (watching && !moving) fail($sformatf("pins moved away from a commit edge to %s", describe(pin_state)));

  always @(sdo) if (watching && cs_n && sdo !== 1'b0) fail("sdo rose while cs_n is high");

  function automatic string output_name(input int index);
    if (index == 12) return "sdo";
    if (index == 11) return "en";
    if (index >= 6) return $sformatf("c[%0d]", index - 6);
    return $sformatf("d[%0d]", index);
  endfunction

  task automatic count_unknown();
    logic [12:0] outputs;
    outputs = {sdo, pin_state};
    for (int index = 0; index < 13; index++) begin
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknown_outputs++;
        $display("logic unknown [%s] %s is %b after reset", case_name, output_name(index), outputs[index]);
      end
    end
  endtask

  task automatic pulse_reset();
    moving = 1'b1;
    rst_n = 1'b0;
    model.reset();
    #SETTLE;
    moving = 1'b0;
    check_pins("in reset");
    check_sdo("in reset", 1'b0);
    #(2 * HALF - SETTLE);
    rst_n = 1'b1;
    #HALF;
  endtask

  // a frame of the given number of rising edges. A positive reset_after pulses rst_n after that
  // many edges with cs_n still low. With decoy_tail set, each 16 edges past the 16th carry a write
  // of a new cap code in place of random bits, so an interface that decodes them moves c.
  task automatic frame(input logic [15:0] word, input int edges = 16, input int gap = 2 * HALF, input int reset_after = 0,
                       input bit decoy_tail = 1'b0);
    logic read_frame;
    logic [7:0] expected_data;
    logic expected_sdo;
    logic held_sdo;
    logic [15:0] decoy;

    read_frame = word[15];
    expected_data = model.read(word[14:8]);
    frames++;

    cs_n = 1'b0;
    sdi = word[15];
    #HALF;
    for (int rise = 1; rise <= edges; rise++) begin
      expected_sdo = read_frame && rise >= 9 && rise <= 16 ? expected_data[16-rise] : 1'b0;
      check_sdo($sformatf("at rising edge %0d", rise), expected_sdo);
      check_pins($sformatf("before rising edge %0d", rise));
      held_sdo = sdo;

      if (rise == 16 && !read_frame) begin
        model.write(word[14:8], word[7:0]);
        moving = 1'b1;
      end
      sclk = 1'b1;
      #SETTLE;
      moving = 1'b0;
      check_pins($sformatf("after rising edge %0d", rise));
      check_sdo($sformatf("after rising edge %0d", rise), held_sdo);

      #(HALF - SETTLE);
      sclk = 1'b0;
      if (rise == 16) decoy = {1'b0, CAP, 3'b000, ~model.cap};
      sdi = rise < 16 ? word[15-rise] : decoy_tail ? decoy[15 - (rise - 16) % 16] : $random(seed);
      #HALF;

      if (rise == reset_after) begin
        pulse_reset();
        break;
      end
    end

    cs_n = 1'b1;
    #SETTLE;
    check_sdo("with cs_n high", 1'b0);
    check_pins("with cs_n high");
    #(gap - SETTLE);
  endtask

  task automatic write_register(input logic [6:0] address, input logic [7:0] data, input int gap = 2 * HALF);
    frame({1'b0, address, data}, 16, gap);
  endtask

  // data bits of a read are random, because the interface must ignore them
  task automatic read_register(input logic [6:0] address, input int gap = 2 * HALF);
    logic [7:0] filler;
    filler = $random(seed);
    frame({1'b1, address, filler}, 16, gap);
  endtask

  task automatic read_all();
    read_register(CONTROL);
    read_register(CAP);
    read_register(MANUAL);
    for (int k = 0; k < 32; k++) read_register(TABLE_FIRST + k);
    read_register(IDENTIFICATION);
  endtask

  function automatic logic [6:0] random_address(input int pick);
    if (pick == 0) return CONTROL;
    if (pick == 1) return CAP;
    if (pick == 2) return MANUAL;
    if (pick <= 4) return TABLE_FIRST + ($unsigned($random(seed)) % 32);
    if (pick == 5) return IDENTIFICATION;
    return $random(seed);
  endfunction

  initial begin
    #WATCHDOG_NS;
    $display("logic watchdog: the bench ran past %0d ns", WATCHDOG_NS);
    $fatal(1);
  end

  initial begin
    logic [7:0] data;
    logic [6:0] address;
    logic read_frame;
    int edges;
    int gap;
    int reset_after;

    // every flop of a netlist starts unknown, so the first reset must leave each output known.
    // The inputs stay unknown until this step, because the frame flops reset on a falling edge of
    // rst_n & ~cs_n, which an rtl simulation misses when cs_n is held high from time zero.
    case_name = "reset";
    #HALF;
    sclk = 1'b0;
    cs_n = 1'b1;
    sdi = 1'b0;
    rst_n = 1'b0;
    #(2 * HALF);
    rst_n = 1'b1;
    model.reset();
    #HALF;
    count_unknown();
    check_pins("after reset");
    check_sdo("after reset", 1'b0);
    watching = 1'b1;

    case_name = "reset values";
    read_all();

    case_name = "control";
    foreach (control_values[k]) begin
      write_register(CONTROL, control_values[k]);
      read_register(CONTROL);
    end

    case_name = "cap code";
    for (int k = 0; k < 32; k++) begin
      write_register(CAP, {3'b101, 5'(k)});
      read_register(CAP);
    end

    case_name = "manual code";
    foreach (manual_values[k]) begin
      write_register(MANUAL, manual_values[k]);
      read_register(MANUAL);
    end

    // two patterns, so each bit of every entry is written both ways
    case_name = "table";
    for (int k = 0; k < 32; k++) write_register(TABLE_FIRST + k, {2'b11, 6'(63 - 2 * k)});
    for (int k = 0; k < 32; k++) read_register(TABLE_FIRST + k);
    for (int k = 0; k < 32; k++) write_register(TABLE_FIRST + k, 8'(2 * k));
    read_all();

    case_name = "undefined addresses";
    foreach (undefined_addresses[k]) begin
      read_register(undefined_addresses[k]);
      write_register(undefined_addresses[k], 8'hff);
      read_register(undefined_addresses[k]);
    end
    read_all();

    case_name = "identification";
    read_register(IDENTIFICATION);
    write_register(IDENTIFICATION, 8'h00);
    write_register(IDENTIFICATION, 8'hff);
    read_all();

    case_name = "short frames";
    write_register(CONTROL, 8'h01);
    write_register(CAP, 8'd9);
    write_register(MANUAL, 8'd17);
    write_register(TABLE_FIRST + 9, 8'd44);
    foreach (short_edges[k]) begin
      frame({1'b0, CONTROL, 8'h02}, short_edges[k]);
      frame({1'b0, CAP, 8'd28}, short_edges[k]);
      frame({1'b0, MANUAL, 8'd5}, short_edges[k]);
      frame({1'b0, TABLE_FIRST + 7'd9, 8'd11}, short_edges[k]);
      frame({1'b1, CAP, 8'h00}, short_edges[k]);
      frame({1'b1, TABLE_FIRST + 7'd9, 8'h00}, short_edges[k]);
    end
    read_all();

    // from 32 edges on, the tail is a decoy write, which a count that wraps instead of holding at 16
    // decodes on edge 32 or 48
    case_name = "long frames";
    foreach (long_edges[k]) begin
      address = random_address(long_edges[k] % 5);
      data = $random(seed);
      frame({1'b0, address, data}, long_edges[k], 2 * HALF, 0, long_edges[k] >= 32);
      frame({1'b1, address, 8'h00}, long_edges[k], 2 * HALF, 0, long_edges[k] >= 32);
      frame({1'b1, IDENTIFICATION, 8'hff}, long_edges[k], 2 * HALF, 0, long_edges[k] >= 32);
    end
    read_all();

    case_name = "reset in a write";
    write_register(CONTROL, 8'h03);
    write_register(CAP, 8'd7);
    write_register(TABLE_FIRST + 7, 8'd13);
    write_register(MANUAL, 8'd50);
    frame({1'b0, MANUAL, 8'h11}, 16, 2 * HALF, 10);
    write_register(CAP, 8'd7);
    read_all();

    case_name = "reset in a read";
    write_register(CAP, 8'h1f);
    frame({1'b1, CAP, 8'h00}, 16, 2 * HALF, 12);
    write_register(MANUAL, 8'd9);
    read_all();

    case_name = "back to back";
    write_register(TABLE_FIRST + 3, 8'h2a, HALF);
    write_register(CAP, 8'd3, HALF);
    write_register(CONTROL, 8'h03, HALF);
    read_register(CAP, HALF);
    read_register(CONTROL, HALF);
    write_register(MANUAL, 8'h07, HALF);
    write_register(CONTROL, 8'h01, HALF);
    read_register(TABLE_FIRST + 3, HALF);
    read_register(MANUAL, HALF);
    write_register(CAP, 8'd4, HALF);
    write_register(CAP, 8'd3, HALF);
    read_register(CAP, HALF);

    case_name = "auto mode";
    for (int k = 0; k < 32; k++) write_register(TABLE_FIRST + k, 8'((5 * k + 3) % 64));
    write_register(MANUAL, 8'h15);
    write_register(CONTROL, 8'h01);
    write_register(CONTROL, 8'h03);
    foreach (cap_sequence[k]) write_register(CAP, cap_sequence[k]);
    write_register(TABLE_FIRST + 5, 8'd60);
    write_register(TABLE_FIRST + 6, 8'd61);
    write_register(MANUAL, 8'd22);
    write_register(CAP, 8'd6);
    write_register(CONTROL, 8'h01);
    write_register(CAP, 8'd5);
    write_register(CONTROL, 8'h02);
    write_register(CAP, 8'd31);
    write_register(CONTROL, 8'h00);
    read_all();

    case_name = "random";
    for (int n = 0; n < RANDOM_FRAMES; n++) begin
      read_frame = $random(seed);
      address = random_address($unsigned($random(seed)) % 8);
      data = $random(seed);
      edges = 16;
      case ($unsigned($random(seed)) % 16)
        0: edges = 1 + $unsigned($random(seed)) % 15;
        1: edges = 17 + $unsigned($random(seed)) % 8;
        default: ;
      endcase
      gap = HALF * (1 + $unsigned($random(seed)) % 3);
      reset_after = $unsigned($random(seed)) % 50 == 0 ? 1 + $unsigned($random(seed)) % edges : 0;
      frame({read_frame, address, data}, edges, gap, reset_after);
    end
    read_all();

    $display("logic summary: frames=%0d checks=%0d failures=%0d unknown_outputs=%0d", frames, checks, failures, unknown_outputs);
    $finish;
  end

endmodule
