// PRBS7 words and the marker at the start of every 64-word frame.
`timescale 1ns / 1ps
module prbs7_tb;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        load = 1'b0;
  logic [15:0] word;

  letnull_prbs7 dut (.*);

  always #5 clk = ~clk;

  int cases = 0;
  int failures = 0;

  task automatic expect_true(input logic condition, input string what);
    cases++;
    if (!condition) begin
      failures++;
      $display("%s", what);
    end
  endtask

  initial begin
    logic bits [$];
    logic [15:0] frame [64];
    int run;
    int longest;

    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // two frames, the first word of each the marker
    for (int f = 0; f < 2; f++) begin
      for (int i = 0; i < 64; i++) begin
        if (f == 0) frame[i] = word;
        else expect_true(word == frame[i], $sformatf("frame word %0d differs between frames", i));
        if (i == 0) expect_true(word == 16'hFF00, $sformatf("frame %0d starts with %h", f, word));
        else for (int b = 15; b >= 0; b--) bits.push_back(word[b]);
        @(negedge clk);
      end
    end

    // x^7 + x^6 + 1 holds inside a frame, and no run of eight ones or zeros appears
    for (int n = 7; n < 63 * 16; n++)
      expect_true(bits[n] == (bits[n - 6] ^ bits[n - 7]), $sformatf("bit %0d breaks the recurrence", n));
    longest = 0;
    run = 0;
    for (int n = 1; n < 63 * 16; n++) begin
      run = (bits[n] == bits[n - 1]) ? run + 1 : 0;
      if (run + 1 > longest) longest = run + 1;
    end
    expect_true(longest == 7, $sformatf("longest run %0d, expected 7", longest));
    for (int n = 0; n < 127; n++)
      expect_true(bits[n] == bits[n + 127], $sformatf("bit %0d differs from bit %0d", n, n + 127));

    // a load sends the marker now and frame word 1 next
    repeat (5) @(negedge clk);
    load = 1'b1;
    @(negedge clk);
    load = 1'b0;
    expect_true(word == 16'hFF00, "load did not send the marker");
    @(negedge clk);
    expect_true(word == frame[1], "word after a load is not frame word 1");

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end
endmodule
