// Near word-clock alignment on the marker of the lowest wire whose fail bit is clear.
module letnull_word_align #(parameter int WIRES = 16) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic [WIRES-1:0]   fail,
  input  logic               found,        // marker seen on the wire on the bus
  input  logic [3:0]         position,
  input  logic               fall_match,   // that wire's newest load in the first half of the capture period
  output logic [3:0]         wire_index,
  output logic               load_slip,    // one slip on that wire
  output logic               word_swallow,
  output logic               sync_hold,     // sync taken low to restart every div
  output logic               done
);
  localparam int WAIT = 128;    // words to find the marker on one wire
  localparam int SETTLE = 8;    // words from sync until words arrive again
  localparam int QUIET = 4;     // words from a slip until the captures show it
  localparam int LOOKS = 8;     // words that must all match
  // Marker age at the capture edge that the swallows aim for, in bits. Ages of 2 and 4
  // keep the framed loads clear of the capture edge wherever the corner places the
  // loads in the forwarded-clock cycle, and the earlier is taken.
  localparam logic [3:0] TARGET = 4'd2;

  typedef enum logic [2:0] {PICK, SEEK, MEASURE, SWALLOW, HOLD, SETTLING, FINISHED} step_t;

  step_t            step;
  logic [WIRES-1:0] tried;
  logic [7:0]       timer;
  logic [2:0]       swallows;
  logic             candidate;
  logic [3:0]       lowest;
  logic [3:0]       seen;          // marker position before the measuring slip
  logic             slipped;
  logic             matched;
  logic             first_look;    // fall_match before the slip
  logic             agree;
  logic [1:0]       cycles;        // whole forwarded-clock cycles from the newest load to the capture edge
  logic [3:0]       age;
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
    // One look in each half of the capture period, before and after one slip, places
    // the newest load in one of its four cycles.
    agree = matched & fall_match;
    cycles = {first_look, ~(first_look ^ agree)};
    age = seen + {1'b0, cycles, 1'b0};
    distance = (TARGET | {3'd0, age[0]}) - age;
  end

  // The position alone moves 2 bits with the two-way start of every div, because a
  // later load holds two newer bits. The cycles from that load to the capture edge
  // move the other way, so their sum, the marker's age at the capture edge, follows
  // only the far-to-near timing. Each swallowed forwarded-clock cycle ages the marker
  // by 2 bits.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= FINISHED;
      tried <= '0;
      timer <= '0;
      swallows <= '0;
      wire_index <= '0;
      seen <= '0;
      slipped <= 1'b0;
      matched <= 1'b0;
      first_look <= 1'b0;
      load_slip <= 1'b0;
      word_swallow <= 1'b0;
      sync_hold <= 1'b0;
    end else if (start) begin
      step <= PICK;
      tried <= '0;
      timer <= '0;
      load_slip <= 1'b0;
      word_swallow <= 1'b0;
      sync_hold <= 1'b0;
    end else begin
      word_swallow <= 1'b0;
      load_slip <= 1'b0;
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
            seen <= position;
            slipped <= 1'b0;
            matched <= 1'b1;
            timer <= '0;
            step <= MEASURE;
          end else if (timer == 8'(WAIT - 1)) begin
            tried[wire_index] <= 1'b1;
            step <= PICK;
          end
        end
        MEASURE: begin
          timer <= timer + 8'd1;
          if (timer >= 8'(QUIET)) matched <= agree;
          if (timer == 8'(QUIET + LOOKS - 1)) begin
            timer <= '0;
            matched <= 1'b1;
            if (!slipped) begin
              first_look <= agree;
              slipped <= 1'b1;
              load_slip <= 1'b1;
            end else begin
              swallows <= 3'(distance >> 1);
              step <= SWALLOW;
            end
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
