// PRBS7 word generator with a marker word at the start of every 64-word frame.
module letnull_prbs7 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,         // send the marker now and restart the frame behind it
  output logic [15:0] word          // bit 15 sent first
);
  localparam logic [15:0] MARKER = 16'hFF00;
  localparam logic [6:0]  SEED = 7'h7F;

  logic [5:0]  position;
  logic [6:0]  state;
  logic [6:0]  state_next;
  logic [15:0] bits;

  // x^7 + x^6 + 1, sixteen steps a word
  always_comb begin
    logic [6:0] s;
    s = state;
    for (int i = 15; i >= 0; i--) begin
      bits[i] = s[6] ^ s[5];
      s = {s[5:0], bits[i]};
    end
    state_next = s;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      position <= 6'd1;
      state <= SEED;
      word <= MARKER;
    end else if (load || position == 6'd0) begin
      position <= 6'd1;
      state <= SEED;
      word <= MARKER;
    end else begin
      position <= position + 6'd1;
      state <= state_next;
      word <= bits;
    end
  end
endmodule
