// Sampler searches around a behavioural sampler: offsets, verify and the two level searches.
`timescale 1ns / 1ps
module search_tb;
  import letnull_pkg::*;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [1:0]  kind = KIND_OFFSET;
  logic        active = 1'b0;
  logic        start = 1'b0;
  logic        count = 1'b0;
  logic        step_end = 1'b0;
  logic [2:0]  step = '0;
  logic        beyond = 1'b0;
  logic [15:0] data = '0;
  logic [15:0] error_plus = '0;
  logic [15:0] error_minus = '0;
  logic [1:0]  data_before = '0;
  logic        plus_before = 1'b0;
  logic        minus_before = 1'b0;
  logic [5:0]  write = '0;
  logic [7:0]  write_code = '0;
  logic [47:0] codes;
  logic [47:0] held;
  logic [5:0]  verified;

  letnull_search dut (.*);

  always #5 clk = ~clk;

  int cases = 0;
  int failures = 0;

  // BEHAVIOURAL SAMPLERS
  // Offsets in tenths of an LSB; a decision is 1 when the input, in tenths, exceeds
  // ten times the code less the offset. Codes reach the decisions two words late.
  int offset [6];
  logic [47:0] applied [3];
  logic equalised = 1'b1;
  int bit_count = 0;
  logic [6:0] lfsr = 7'h5A;
  logic history [2];

  function automatic int code_value(input logic [7:0] c);
    return c[7] ? int'(c[6:0]) : -int'(c[6:0]);
  endfunction

  function automatic int level_tenths(input logic b, input logic prev, input logic next, input int n);
    int magnitude;
    magnitude = (prev == b && next == b) ? 600 + 10 * (n % 5) : 300;
    return b ? magnitude : -magnitude;
  endfunction

  task automatic next_word();
    logic stream [18];
    @(negedge clk);
    applied[2] = applied[1];
    applied[1] = applied[0];
    applied[0] = codes;
    stream[0] = history[0];
    stream[1] = history[1];
    for (int k = 2; k < 18; k++) begin
      stream[k] = lfsr[6] ^ lfsr[5];
      lfsr = {lfsr[5:0], stream[k]};
    end
    // the last bit of this word needs the first of the next, so it is drawn now and kept
    data_before = {data[1], data[0]};
    plus_before = error_plus[0];
    minus_before = error_minus[0];
    for (int k = 0; k < 16; k++) begin
      int half;
      int input_tenths;
      half = (k % 2 == 0) ? 0 : 1;       // bit 15 - k: even k is half a
      input_tenths = equalised ? 0 : level_tenths(stream[k + 1], stream[k], stream[k + 2], bit_count + k);
      data[15 - k]        = input_tenths > 10 * code_value(applied[2][8 * (half * 3 + 0) +: 8]) - offset[half * 3 + 0];
      error_plus[15 - k]  = input_tenths > 10 * code_value(applied[2][8 * (half * 3 + 1) +: 8]) - offset[half * 3 + 1];
      error_minus[15 - k] = input_tenths > 10 * code_value(applied[2][8 * (half * 3 + 2) +: 8]) - offset[half * 3 + 2];
    end
    history[0] = stream[16];
    history[1] = stream[17];
    bit_count += 16;
  endtask


  // SEQUENCE OF A SEARCH
  task automatic search(input logic [1:0] search_kind, input int counted);
    // the sequencer holds active low in the first word of a state, while start is high
    kind = search_kind;
    active = 1'b0;
    start = 1'b1;
    next_word();
    start = 1'b0;
    active = 1'b1;
    for (int s = 0; s < 8; s++) begin
      step = 3'(s);
      for (int w = 0; w < 5 + counted; w++) begin
        count = (w >= 5);
        step_end = (w == 4 + counted);
        next_word();
      end
      count = 1'b0;
      step_end = 1'b0;
    end
  endtask

  task automatic verify_rounds(input int rounds);
    kind = KIND_VERIFY;
    active = 1'b0;
    start = 1'b1;
    next_word();
    start = 1'b0;
    active = 1'b1;
    for (int r = 0; r < rounds; r++) begin
      beyond = r[0];
      for (int w = 0; w < 9; w++) begin
        count = (w >= 5);
        step_end = (w == 8);
        next_word();
      end
    end
    count = 1'b0;
    step_end = 1'b0;
    beyond = 1'b0;
  endtask

  task automatic expect_code(input int slot, input int target_tenths, input string what);
    int got;
    got = code_value(held[8 * slot +: 8]);
    cases++;
    if (10 * got < target_tenths - 10 || 10 * got > target_tenths + 10) begin
      failures++;
      $display("%s: sampler %0d code %0d, expected %0.1f within one LSB", what, slot, got, target_tenths / 10.0);
    end
  endtask

  task automatic expect_verified(input int slot, input logic expected, input string what);
    cases++;
    if (verified[slot] !== expected) begin
      failures++;
      $display("%s: sampler %0d verified %b, expected %b", what, slot, verified[slot], expected);
    end
  endtask

  initial begin
    history[0] = 1'b0;
    history[1] = 1'b1;
    for (int i = 0; i < 3; i++) applied[i] = {6{8'h80}};
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // OFFSETS, INSIDE AND BEYOND THE RANGE
    offset = '{-373, 4, 46, 375, -1266, 1500};
    equalised = 1'b1;
    search(KIND_OFFSET, 4);
    for (int i = 0; i < 5; i++) expect_code(i, offset[i], "offset search");
    verify_rounds(6);
    for (int i = 0; i < 5; i++) expect_verified(i, 1'b1, "offset inside the range");
    expect_verified(5, 1'b0, "offset beyond the range");

    offset = '{-1500, 0, 1265, -5, 1500, -1500};
    search(KIND_OFFSET, 4);
    for (int i = 1; i < 4; i++) expect_code(i, offset[i], "second offset search");
    verify_rounds(6);
    expect_verified(0, 1'b0, "negative offset beyond the range");
    for (int i = 1; i < 4; i++) expect_verified(i, 1'b1, "second offset inside the range");
    expect_verified(4, 1'b0, "positive offset beyond the range");

    // LEVELS: full bits at 60 to 64 LSB from each sampler's own offset
    offset = '{0, 23, -17, 0, -31, 12};
    equalised = 1'b0;
    write = 6'b001001;
    write_code = 8'h80;
    next_word();
    write = '0;
    search(KIND_FULL, 16);
    expect_code(1, 620 + 23, "+error full level of half a");
    expect_code(2, -620 - 17, "-error full level of half a");
    expect_code(4, 620 - 31, "+error full level of half b");
    expect_code(5, -620 + 12, "-error full level of half b");
    expect_code(0, 0, "data sampler left alone by the level search");
    search(KIND_SMALL, 16);
    expect_code(1, 600 + 23 - 5, "+error smallest level of half a");
    expect_code(2, -600 - 17 + 5, "-error smallest level of half a");
    expect_code(4, 600 - 31 - 5, "+error smallest level of half b");
    expect_code(5, -600 + 12 + 5, "-error smallest level of half b");

    // VERIFY AT THE SIGN AND RANGE EDGES
    // Codes are written, then verified: plus zero with the crossing half an LSB below,
    // minus zero with it half an LSB above, both ends of the range from inside and
    // from beyond, and a code two LSB short that the verify walks to the crossing.
    offset = '{-5, 5, 1265, -1275, -25, 1285};
    equalised = 1'b1;
    for (int i = 0; i < 6; i++) begin
      write = 6'(1 << i);
      write_code = (i == 1) ? 8'h00 : (i == 2 || i == 5) ? 8'hFF : (i == 3) ? 8'h7F : 8'h80;
      next_word();
    end
    write = '0;
    verify_rounds(6);
    expect_verified(0, 1'b1, "plus zero, crossing below");
    expect_verified(1, 1'b1, "minus zero, crossing above");
    expect_verified(2, 1'b1, "plus 127, crossing below");
    expect_verified(3, 1'b0, "minus 127, crossing beyond");
    expect_verified(4, 1'b1, "plus zero, crossing two LSB below");
    expect_verified(5, 1'b0, "plus 127, crossing beyond");
    expect_code(0, 0, "plus zero kept");
    expect_code(1, 0, "minus zero kept");
    expect_code(2, 1270, "plus 127 kept");
    expect_code(4, -25, "code walked to the crossing");

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end
endmodule
