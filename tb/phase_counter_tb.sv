// Gray phase counter: one bit a step and the wrap between 15 and 0 both ways.
`timescale 1ns / 1ps
module phase_counter_tb;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       up = 1'b0;
  logic       down = 1'b0;
  logic [3:0] position;
  logic [3:0] gray;

  letnull_phase_counter dut (.clk, .rst_n, .up, .down, .index(position), .gray);

  always #5 clk = ~clk;

  int cases = 0;
  int failures = 0;

  task automatic move(input logic go_up, input logic go_down, input int expected);
    logic [3:0] earlier;
    int changed;
    earlier = gray;
    @(negedge clk);
    up = go_up;
    down = go_down;
    @(negedge clk);
    up = 1'b0;
    down = 1'b0;
    cases++;
    changed = 0;
    for (int b = 0; b < 4; b++) changed += int'(gray[b] != earlier[b]);
    if (int'(position) != expected || gray != (position ^ (position >> 1))
        || (go_up != go_down && changed != 1) || (go_up == go_down && changed != 0)) begin
      failures++;
      $display("step up %b down %b: index %0d gray %b from %b, expected index %0d", go_up, go_down,
               position, gray, earlier, expected);
    end
  endtask

  initial begin
    int expected;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    expected = 0;
    for (int i = 0; i < 20; i++) begin
      expected = (expected + 1) % 16;
      move(1'b1, 1'b0, expected);
    end
    for (int i = 0; i < 40; i++) begin
      expected = (expected + 15) % 16;
      move(1'b0, 1'b1, expected);
    end
    move(1'b1, 1'b1, expected);
    move(1'b0, 1'b0, expected);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end
endmodule
