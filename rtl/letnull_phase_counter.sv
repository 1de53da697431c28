// Gray-coded phase select counter that walks one step at a time.
module letnull_phase_counter (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       up,            // one step later
  input  logic       down,          // one step earlier
  output logic [3:0] index,         // binary phase index
  output logic [3:0] gray
);
  logic [3:0] next;

  always_comb begin
    next = index;
    if (up && !down) next = index + 4'd1;
    else if (down && !up) next = index - 4'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      index <= '0;
      gray <= '0;
    end else begin
      index <= next;
      gray <= next ^ (next >> 1);
    end
  end
endmodule
