// Averaging of four phase-detector updates, then blanking while the step settles.
module letnull_vote (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,      // count updates and step
  input  logic signed [3:0] net,         // early less late updates of this word
  input  logic              walk_up,     // step toward a loaded target
  input  logic              walk_down,
  output logic              up,
  output logic              down,
  output logic              ready        // blanking over
);
  localparam int BLANK = 5;   // words from a step until its decisions reach the word register
  localparam int VOTES = 4;

  logic signed [4:0] sum;
  logic signed [2:0] acc;
  logic [2:0]        blank;

  assign ready = (blank == 3'd0);
  assign sum = 5'(acc) + 5'(net);

  always_comb begin
    up = 1'b0;
    down = 1'b0;
    if (ready) begin
      if (enable) begin
        up = (sum >= 5'(VOTES));
        down = (sum <= -5'(VOTES));
      end else begin
        up = walk_up;
        down = walk_down;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc <= '0;
      blank <= '0;
    end else if (up || down) begin
      acc <= '0;
      blank <= 3'(BLANK);
    end else if (!ready) begin
      acc <= '0;
      blank <= blank - 3'd1;
    end else if (enable) begin
      acc <= 3'(sum);
    end else begin
      acc <= '0;
    end
  end
endmodule
