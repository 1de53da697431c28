// Near word-clock alignment on the marker of the lowest wire whose fail bit is clear.
module letnull_word_align #(parameter int WIRES = 16) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic [WIRES-1:0]   fail,
  input  logic               found,        // marker seen on the wire on the bus
  input  logic [3:0]         position,
  output logic [3:0]         wire_index,
  output logic               word_swallow,
  output logic               sync_hold,     // sync taken low to restart every div
  output logic               done
);
  localparam int WAIT = 128;    // words to find the marker on one wire
  localparam int SETTLE = 8;    // words from sync until words arrive again

  typedef enum logic [2:0] {PICK, SEEK, SWALLOW, HOLD, SETTLING, FINISHED} step_t;

  step_t            step;
  logic [WIRES-1:0] tried;
  logic [7:0]       timer;
  logic [2:0]       swallows;
  logic             candidate;
  logic [3:0]       lowest;
  logic [3:0]       distance;

  always_comb begin
    candidate = 1'b0;
    lowest = '0;
    for (int w = WIRES - 1; w >= 0; w--) begin
      if (!fail[w] && !tried[w]) begin
        candidate = 1'b1;
        lowest = 4'(w);
      end
    end
    distance = (4'd8 | {3'd0, position[0]}) - position;
  end

  // Each swallowed forwarded-clock cycle moves the marker 2 bits further from the
  // newest sample, and the marker is brought to 8 or 9 bits, the middle of the framing
  // range of every wire.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= FINISHED;
      tried <= '0;
      timer <= '0;
      swallows <= '0;
      wire_index <= '0;
      word_swallow <= 1'b0;
      sync_hold <= 1'b0;
    end else if (start) begin
      step <= PICK;
      tried <= '0;
      timer <= '0;
      word_swallow <= 1'b0;
      sync_hold <= 1'b0;
    end else begin
      word_swallow <= 1'b0;
      case (step)
        PICK: begin
          timer <= '0;
          if (candidate) begin
            wire_index <= lowest;
            step <= SEEK;
          end else begin
            step <= FINISHED;
          end
        end
        SEEK: begin
          timer <= timer + 8'd1;
          if (found) begin
            swallows <= 3'(distance >> 1);
            timer <= '0;
            step <= SWALLOW;
          end else if (timer == 8'(WAIT - 1)) begin
            tried[wire_index] <= 1'b1;
            step <= PICK;
          end
        end
        SWALLOW: begin
          timer <= timer + 8'd1;
          if (swallows == 3'd0) begin
            sync_hold <= 1'b1;
            timer <= '0;
            step <= HOLD;
          end else if (timer[0] == 1'b0) begin
            word_swallow <= 1'b1;
            swallows <= swallows - 3'd1;
          end
        end
        HOLD: begin
          timer <= timer + 8'd1;
          if (timer == 8'd1) begin
            sync_hold <= 1'b0;
            timer <= '0;
            step <= SETTLING;
          end
        end
        SETTLING: begin
          timer <= timer + 8'd1;
          if (timer == 8'(SETTLE - 1)) step <= FINISHED;
        end
        default: ;
      endcase
    end
  end

  assign done = (step == FINISHED);
endmodule
