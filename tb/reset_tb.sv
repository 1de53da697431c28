// Reset test: every output bit of letnull_top must be known during and after reset.
`timescale 1ns / 1ps
module reset_tb;
  localparam int WIRES = 16;
  localparam int WIDTH = 32 + WIRES * 4 + WIRES * 48 + WIRES + 1 + WIRES + 1 + WIRES * 16 * 2 + WIRES + 1;

  logic                 clk_cap = 1'b0;
  logic                 clk_word = 1'b0;
  logic                 rst_n = 1'b0;
  logic                 reg_we = 1'b0;
  logic [7:0]           reg_addr = 8'h01;
  logic [31:0]          reg_wdata = '0;
  logic [31:0]          reg_rdata;
  logic [WIRES*24-1:0]  nibbles = '0;
  logic [WIRES*4-1:0]   phase_gray;
  logic [WIRES*48-1:0]  sampler_codes;
  logic [WIRES-1:0]     equ;
  logic                 sync;
  logic [WIRES-1:0]     slip;
  logic                 word_swallow;
  logic [WIRES*16-1:0]  tx_user = '0;
  logic [WIRES*16-1:0]  tx_words;
  logic [WIRES*16-1:0]  rx_words;
  logic [WIRES-1:0]     fail;
  logic                 trained;

  letnull_top #(.WIRES(WIRES)) dut (.*);

  // The word clock rises with every other capture clock edge.
  always #2.5 clk_cap = ~clk_cap;
  always @(posedge clk_cap) clk_word <= ~clk_word;

  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] unknown = '0;
  int               checks = 0;

  assign outputs = {reg_rdata, phase_gray, sampler_codes, equ, sync, slip, word_swallow,
                    tx_words, rx_words, fail, trained};

  task automatic check();
    for (int i = 0; i < WIDTH; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    checks++;
  endtask

  initial begin
    int count;

    // RESET ASSERTED
    repeat (3) begin
      @(negedge clk_word);
      check();
    end

    // RESET RELEASED
    @(negedge clk_word);
    rst_n = 1'b1;
    repeat (6) begin
      @(negedge clk_word);
      check();
    end

    count = 0;
    for (int i = 0; i < WIDTH; i++) count += unknown[i];
    $display("checked at %0d clock edges", checks);
    $display("unknown_outputs = %0d", count);
    $display("output_bits = %0d", WIDTH);
    $finish(0);
  end
endmodule
