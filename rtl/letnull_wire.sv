// One wire: capture, phase loop, sampler searches, reference levels, framing and fail bit.
module letnull_wire #(parameter int NUMBER = 0) (
  input  logic        clk_cap,
  input  logic        clk_word,
  input  logic        rst_cap_n,
  input  logic        rst_n,
  input  logic [23:0] nibbles,
  input  logic [15:0] tx_word,
  // sequencer
  input  logic [3:0]  state,
  input  logic        state_start,   // first word of a state
  input  logic        restart,       // training starts again
  input  logic        sync_start,    // sync has just risen and every div restarts
  input  logic        home_set,      // keep the phase as the alignment's start code
  input  logic        search_active,
  input  logic [1:0]  search_kind,
  input  logic        search_start,
  input  logic        search_count,
  input  logic        search_end,
  input  logic [2:0]  search_step,
  input  logic        beyond,
  input  logic        keep_offsets,  // error samplers' offset codes kept before the level searches
  input  logic        plus_start,    // first reference codes of the +error samplers
  input  logic        minus_start,
  input  logic        result_valid,  // shared arithmetic writes a result
  input  logic [3:0]  result_wire,
  input  logic [1:0]  result_op,
  input  logic [1:0]  result_sampler,
  input  logic [7:0]  result_code,
  input  logic [6:0]  result_level,
  input  logic        result_fail,
  input  logic        fail_unverified,
  input  logic        fail_unsettled,
  input  logic        fail_unframed,
  input  logic        fail_unconfirmed,
  input  logic [15:0] expected_word, // checker's word for this cycle
  input  logic        expected_valid,
  // modes and registers
  input  logic        tracking,
  input  logic        frozen,
  input  logic        loopback,
  input  logic        phase_write,
  input  logic [3:0]  phase_target,
  input  logic        align_slip,    // one slip for the word alignment's load measurement
  input  logic [5:0]  code_write,
  input  logic [7:0]  code_value,
  // outputs
  output logic [3:0]  phase_gray,
  output logic [3:0]  phase_index,
  output logic [47:0] codes,
  output logic        equ,
  output logic        slip,
  output logic [15:0] word,
  output logic [15:0] framed,
  output logic        mismatch,
  output logic        step_up,
  output logic        step_down,
  output logic [31:0] offsets,       // {enb, epb, ena, epa} codes after the offset search
  output logic [27:0] levels,        // {enb, epb, ena, epa} full-bit levels from their offsets
  output logic [6:0]  small_level,   // smallest full-bit level of epa
  output logic        found,         // marker seen in this word
  output logic [3:0]  position,
  output logic        fall_match,    // newest load in the first half of the capture period
  output logic        verified,
  output logic        settled,
  output logic        is_framed,
  output logic        frame_event,   // framing found this word, the marker is in the word register's input
  output logic        confirmed,
  output logic        fail
);
  import letnull_pkg::*;

  logic [15:0]       data;
  logic [15:0]       error_plus;
  logic [15:0]       error_minus;
  logic [2:0]        data_before;
  logic [1:0]        error_before;
  logic              plus_before;
  logic              minus_before;
  logic [1:0]        select;
  logic [15:0]       hits;
  logic [18:0]       pd_data;
  logic [17:0]       pd_error;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0]       early;          // kept for the unit bench of the detector
  logic [15:0]       late;
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [3:0] net;
  logic              walk_up;
  logic              walk_down;
  logic              ready;
  logic [3:0]        target;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [47:0]       held;           // data samplers' codes are not kept
  /* verilator lint_on UNUSEDSIGNAL */
  logic [5:0]        verified_each;
  logic [5:0]        write;
  logic [7:0]        write_code;

  // CAPTURE
  letnull_capture capture (
    .clk_cap, .clk_word, .rst_cap_n, .rst_n, .nibbles, .loopback, .tx_word,
    .select(loopback ? 2'd0 : select),
    .data, .error_plus, .error_minus, .data_before, .error_before, .plus_before,
    .minus_before, .framed, .hits, .fall_match, .word
  );

  // PHASE LOOP
  assign pd_data = {data_before, data};
  assign pd_error = {error_before, error_plus ^ ~error_minus};

  letnull_pd pd (.data(pd_data), .error(pd_error), .early, .late, .net);

  // Until the alignment every training walks to the code the first alignment ran at,
  // while the samplers are equalised and the phase does not matter.
  logic       homing;
  logic [3:0] home;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) home <= '0;
    else if (home_set) home <= phase_index;
  end

  always_comb begin
    logic [3:0] distance;
    homing = state == SYNC || state == OFFSET || state == VERIFY || state == PREPARE;
    distance = (homing ? home : target) - phase_index;
    walk_up = (frozen || homing) && distance != 4'd0 && !distance[3];
    walk_down = (frozen || homing) && distance[3];
  end

  letnull_vote vote (
    .clk(clk_word), .rst_n, .enable(tracking && !fail), .net, .walk_up, .walk_down,
    .up(step_up), .down(step_down), .ready
  );

  letnull_phase_counter counter (
    .clk(clk_word), .rst_n, .up(step_up), .down(step_down), .index(phase_index), .gray(phase_gray)
  );

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) target <= '0;
    else if (!frozen) target <= phase_index;
    else if (phase_write) target <= phase_target;
  end

  // SETTLING
  // Acquisition ends on the first reversal, or after 16 words without a step.
  logic [1:0] last_step;
  logic [4:0] quiet;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      last_step <= '0;
      quiet <= '0;
      settled <= 1'b0;
    end else if (state_start) begin
      last_step <= '0;
      quiet <= '0;
      settled <= 1'b0;
    end else if (state == ACQUIRE || state == RELOCK) begin
      if (step_up || step_down) begin
        quiet <= '0;
        last_step <= {step_up, step_down};
        if ((step_up && last_step == 2'b01) || (step_down && last_step == 2'b10)) settled <= 1'b1;
      end else if (ready) begin
        if (quiet == 5'd15) settled <= 1'b1;
        else quiet <= quiet + 5'd1;
      end
    end
  end

  // SAMPLER SEARCHES
  letnull_search search (
    .clk(clk_word), .rst_n, .kind(search_kind), .active(search_active), .start(search_start),
    .count(search_count), .step_end(search_end), .step(search_step), .beyond,
    .data, .error_plus, .error_minus, .data_before(data_before[1:0]), .plus_before,
    .minus_before, .write, .write_code, .codes, .held, .verified(verified_each)
  );

  assign verified = &verified_each;
  assign equ = (state == OFFSET || state == VERIFY);

  // REFERENCE LEVELS
  localparam logic [7:0] ACQUIRE_CODE = 8'd36;  // half a typical full-bit level, used until levels are measured

  logic [7:0] offset [4];
  logic [6:0] full [4];
  logic       mine;
  logic       calc_fail;

  assign mine = result_valid && result_wire == 4'(NUMBER);

  always_comb begin
    write = code_write;
    write_code = code_value;
    if (plus_start) begin
      write = 6'b010010;
      write_code = {1'b1, ACQUIRE_CODE[6:0]};
    end else if (minus_start) begin
      write = 6'b100100;
      write_code = {1'b0, ACQUIRE_CODE[6:0]};
    end else if (mine && result_op == RESULT_VREF) begin
      write = 6'(1) << (int'(result_sampler) + int'(result_sampler[1]) + 1);
      write_code = result_code;
    end else if (mine && result_op == RESULT_CENTRE) begin
      write = result_sampler[1] ? 6'b001000 : 6'b000001;
      write_code = result_code;
    end
  end

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 4; i++) begin
        offset[i] <= 8'h80;
        full[i] <= '0;
      end
      small_level <= '0;
      calc_fail <= 1'b0;
    end else if (restart) begin
      calc_fail <= 1'b0;
    end else if (keep_offsets) begin
      offset[0] <= held[15:8];
      offset[1] <= held[23:16];
      offset[2] <= held[39:32];
      offset[3] <= held[47:40];
    end else if (mine) begin
      if (result_op == RESULT_FULL) full[result_sampler] <= result_level;
      if (result_op == RESULT_VREF && result_sampler == 2'd0) small_level <= result_level;
      if (result_fail) calc_fail <= 1'b1;
    end
  end

  assign offsets = {offset[3], offset[2], offset[1], offset[0]};
  assign levels = {full[3], full[2], full[1], full[0]};

  // FRAMING
  // Slips of 2 UI in the clock generator bring the marker's end to 0, 1, 8 or 9 bits
  // before the newest sample, and the word that ends there is then selected. A third
  // slip takes the capture back one deserialiser word, so it counts as one slip back.
  // After every sync two slips put the nibble loads of both sync outcomes inside one
  // capture window, clear of its edges, until framing places them.
  localparam int CENTRE_SLIPS = 2;

  logic [1:0] slips;
  logic [1:0] gap;

  always_comb begin
    found = |hits;
    position = '0;
    for (int o = 15; o >= 0; o--) if (hits[o]) position = 4'(o);
  end

  assign frame_event = state == FRAME && !fail && !is_framed && slips == 2'd0 && gap == 2'd0
                     && found && position[2:1] == 2'd0;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      select <= 2'd2;
      slips <= '0;
      gap <= '0;
      slip <= 1'b0;
      is_framed <= 1'b0;
    end else if (restart) begin
      select <= 2'd2;
      slips <= '0;
      gap <= '0;
      slip <= 1'b0;
      is_framed <= 1'b0;
    end else if (sync_start) begin
      slips <= 2'(CENTRE_SLIPS);
      gap <= '0;
      slip <= 1'b0;
    end else if (slips != 2'd0) begin
      slip <= 1'b0;
      if (gap == 2'd0 && !slip) begin
        slip <= 1'b1;
        slips <= slips - 2'd1;
        gap <= 2'd3;
      end else if (gap != 2'd0) begin
        gap <= gap - 2'd1;
      end
    end else if (align_slip) begin
      slip <= 1'b1;
      gap <= 2'd3;
    end else if (state == FRAME && !fail && !is_framed) begin
      slip <= 1'b0;
      if (gap != 2'd0) begin
        gap <= gap - 2'd1;
      end else if (found) begin
        if (position[2:1] == 2'd0) begin
          select <= {position[3], position[0]};
          is_framed <= 1'b1;
        end else begin
          slips <= 2'(4 - position[2:1]);
          gap <= 2'd0;
        end
      end
    end else begin
      slip <= 1'b0;
      if (gap != 2'd0) gap <= gap - 2'd1;
    end
  end

  // CONFIRMATION
  logic [3:0] good;

  assign mismatch = expected_valid && (word != expected_word);

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      good <= '0;
      confirmed <= 1'b0;
    end else if (state_start || restart) begin
      good <= '0;
      confirmed <= 1'b0;
    end else if (state == CONFIRM && expected_valid) begin
      if (mismatch) good <= '0;
      else if (good == 4'd7) confirmed <= 1'b1;
      else good <= good + 4'd1;
    end
  end

  // FAIL BIT
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) fail <= 1'b0;
    else if (restart) fail <= 1'b0;
    else if (calc_fail
             || (fail_unverified && !verified)
             || (fail_unsettled && !settled)
             || (fail_unframed && !is_framed)
             || (fail_unconfirmed && !confirmed)) fail <= 1'b1;
  end
endmodule
