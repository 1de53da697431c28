// Successive approximation of one wire's six sampler codes, offset and level searches.
module letnull_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  kind,          // 0 offset, 1 verify, 2 full level, 3 smallest level
  input  logic        active,
  input  logic        start,         // first trial code of a search
  input  logic        count,         // this word's decisions count
  input  logic        step_end,      // last counted word of a step or verify round
  input  logic [2:0]  step,          // 0 sign, 1..7 magnitude bits m6..m0
  input  logic        beyond,        // verify round at one LSB beyond the final code
  input  logic [15:0] data,          // samples of the word, bit 15 the oldest
  input  logic [15:0] error_plus,
  input  logic [15:0] error_minus,
  input  logic [1:0]  data_before,   // last two data samples of the previous word, bit 0 the newest
  input  logic        plus_before,
  input  logic        minus_before,
  input  logic [5:0]  write,         // code writes from registers or arithmetic
  input  logic [7:0]  write_code,
  output logic [47:0] codes,         // {enb, epb, db, ena, epa, da}, sign and magnitude
  output logic [47:0] held,          // codes without the verify step's offset
  output logic [5:0]  verified
);
  localparam logic [1:0] OFFSET = 2'd0, VERIFY = 2'd1, LEVEL = 2'd2, SMALLEST = 2'd3;

  logic [17:0] d_window;
  logic [16:0] p_window;
  logic [16:0] m_window;
  logic [7:0]  full_one [2];
  logic [7:0]  full_zero [2];
  logic [7:0]  plus_in [2];
  logic [7:0]  minus_in [2];

  // LEVEL SEARCH SAMPLES
  // Bit n of the window is judged with both neighbours, so the window runs from the
  // last bit of the previous word to the second last of this one. Odd positions are
  // half a's.
  assign d_window = {data_before, data};
  assign p_window = {plus_before, error_plus};
  assign m_window = {minus_before, error_minus};

  always_comb begin
    for (int k = 0; k < 8; k++) begin
      for (int h = 0; h < 2; h++) begin
        int j;
        j = 2 * k + (h == 0 ? 1 : 0);
        full_one[h][k]  = d_window[17 - j] & d_window[16 - j] & d_window[15 - j];
        full_zero[h][k] = ~(d_window[17 - j] | d_window[16 - j] | d_window[15 - j]);
        plus_in[h][k]   = p_window[16 - j];
        minus_in[h][k]  = m_window[16 - j];
      end
    end
  end

  // SAMPLER ENGINES
  // With the outputs equalised every decision of a word sees the same input, so the
  // offset search takes one decision a word. The level searches take every full bit.
  for (genvar i = 0; i < 6; i++) begin : engine
    localparam int HALF = i / 3;       // 0 half a, 1 half b
    localparam int ROLE = i % 3;       // 0 data, 1 +error, 2 -error

    logic              decision;
    logic              rises;           // a decision of this word is above its threshold
    logic              falls;           // a decision of this word is below its threshold
    logic signed [4:0] votes_word;
    logic signed [4:0] votes;
    logic signed [4:0] votes_next;
    logic              seen;
    logic              above;           // threshold above the input, the predicate of the search
    logic              searching;
    logic              keep;
    logic              final_above;     // threshold above the input at the final code
    logic              seen_beyond;
    logic              toggles;         // a decision beyond the final code differs from its majority
    logic [7:0]        code;
    logic [7:0]        across;          // one LSB beyond the final code, toward the other decision
    logic              away;            // the step beyond raises the magnitude
    logic              at_end;

    // Each group of four window positions votes once for the threshold below or above
    // its full bits, and a group whose full bits disagree does not vote.
    always_comb begin
      logic [15:0] raw;
      logic [7:0]  in;
      logic [7:0]  mask;
      logic [1:0]  up_vote;
      logic [1:0]  down_vote;
      logic [1:0]  any_up;
      logic [1:0]  any_down;
      raw = (ROLE == 0) ? data : (ROLE == 1) ? error_plus : error_minus;
      decision = raw[1 - HALF];
      in = (ROLE == 1) ? plus_in[HALF] : minus_in[HALF];
      mask = (ROLE == 1) ? full_one[HALF] : full_zero[HALF];
      for (int g = 0; g < 2; g++) begin
        any_up[g] = |(in[4 * g +: 4] & mask[4 * g +: 4]);
        any_down[g] = |(~in[4 * g +: 4] & mask[4 * g +: 4]);
        up_vote[g] = any_up[g] & ~any_down[g];
        down_vote[g] = any_down[g] & ~any_up[g];
      end
      rises = decision;
      falls = ~decision;
      votes_word = decision ? 5'sd1 : -5'sd1;
      if ((kind == LEVEL || kind == SMALLEST) && ROLE != 0) begin
        rises = |any_up;
        falls = |any_down;
        votes_word = $signed({4'd0, up_vote[0]}) + $signed({4'd0, up_vote[1]})
                   - $signed({4'd0, down_vote[0]}) - $signed({4'd0, down_vote[1]});
      end
    end

    assign votes_next = votes + votes_word;
    assign searching = active && ((kind == OFFSET || kind == VERIFY) || ROLE != 0);

    // The smallest level of the +error sampler's ones is where a first one falls
    // below it, and of the -error sampler's zeros where a first zero rises above it.
    always_comb begin
      if (kind == SMALLEST) above = (ROLE == 1) ? (seen | falls) : ~(seen | rises);
      else above = votes_next < 0;
      keep = code[7] ? ~above : above;
    end

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        votes <= '0;
        seen <= 1'b0;
      end else if (!searching || !count || step_end) begin
        votes <= '0;
        seen <= 1'b0;
      end else begin
        votes <= (votes_next > 5'sd12) ? 5'sd12 : (votes_next < -5'sd12) ? -5'sd12 : votes_next;
        seen <= seen | ((ROLE == 1) ? falls : rises);
      end
    end

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        code <= 8'h80;
      end else if (write[i]) begin
        code <= write_code;
      end else if (start && (kind == OFFSET || (kind != VERIFY && ROLE != 0))) begin
        code <= 8'h80;
      end else if (searching && step_end && kind == VERIFY) begin
        if (beyond && !seen_beyond && !toggles) code <= across;
      end else if (searching && step_end) begin
        if (step == 3'd0) begin
          code <= {~above, 7'b1000000};
        end else begin
          code[7 - step] <= keep;
          if (step != 3'd7) code[6 - step] <= 1'b1;
        end
      end
    end

    // VERIFY
    // One LSB beyond the final code lies on the side of the other decision, and one
    // decision there must differ from the final code's majority. A single decision is
    // enough because the crossing can sit on the beyond code itself, where noise
    // splits the votes. A round beyond that does not toggle moves the final code there,
    // because a tied vote in the last search step can leave the code one LSB short. A
    // sampler at the end of its range has no code beyond, never toggles and fails.
    assign toggles = final_above ? rises : falls;

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        final_above <= 1'b0;
        seen_beyond <= 1'b0;
      end else if (start) begin
        final_above <= 1'b0;
        seen_beyond <= 1'b0;
      end else if (searching && kind == VERIFY && count) begin
        if (!beyond && step_end) final_above <= above;
        if (beyond && toggles && !at_end) seen_beyond <= 1'b1;
      end
    end

    // One LSB in sign and magnitude, with plus and minus zero alike and no step past 127
    assign away = final_above != code[7];
    assign at_end = away && (&code[6:0]);

    // A step down is a step up of the inverted magnitude
    always_comb begin
      logic [6:0] flip;
      flip = {7{~away}};
      across = {code[7], flip ^ ((code[6:0] ^ flip) + 7'd1)};
      if (at_end) across = code;
      else if (!away && code[6:0] == 7'd0) across = {~code[7], 7'd1};
    end

    assign codes[8 * i +: 8] = (active && kind == VERIFY && beyond) ? across : code;
    assign held[8 * i +: 8] = code;
    assign verified[i] = seen_beyond;
  end
endmodule
