// Averaging of four updates and the blanking after each step.
`timescale 1ns / 1ps
module vote_tb;
  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              enable = 1'b1;
  logic signed [3:0] net = '0;
  logic              walk_up = 1'b0;
  logic              walk_down = 1'b0;
  logic              up;
  logic              down;
  logic              ready;

  letnull_vote dut (.*);

  always #5 clk = ~clk;

  int cases = 0;
  int failures = 0;

  // Apply one word's net update and report the step it makes.
  task automatic word(input int value, input int expected_step, input string what);
    int step;
    @(negedge clk);
    net = 4'(value);
    #1;
    step = up ? 1 : down ? -1 : 0;
    cases++;
    if (step != expected_step || (up && down)) begin
      failures++;
      $display("%s: step %0d, expected %0d", what, step, expected_step);
    end
  endtask

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // three updates are not enough, a fourth steps
    word(3, 0, "three early");
    word(1, 1, "fourth early");

    // five words of blanking ignore even a full word
    for (int i = 0; i < 5; i++) word(4, 0, "blanking after a step");
    word(-4, -1, "four late after blanking");
    for (int i = 0; i < 5; i++) word(-4, 0, "blanking after a late step");

    // updates cancel: 2 early, 2 late, then 3 early is still below four
    word(2, 0, "two early");
    word(-2, 0, "two late");
    word(3, 0, "three early after cancelling");
    word(-3, 0, "three late cancels again");
    word(-4, -1, "four late");

    // disabled, it walks toward a target one step per blanking interval
    for (int i = 0; i < 5; i++) word(0, 0, "blanking before the walk");
    enable = 1'b0;
    walk_up = 1'b1;
    word(4, 1, "walk up");
    for (int i = 0; i < 5; i++) word(0, 0, "blanking of the walk");
    word(0, 1, "second walk step");
    walk_up = 1'b0;
    for (int i = 0; i < 5; i++) word(0, 0, "blanking of the second walk step");
    word(-4, 0, "disabled, no vote");

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end
endmodule
