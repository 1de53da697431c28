// Training sequencer with a time-out on every state.
module letnull_sequencer #(parameter int WIRES = 16) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             retrain,
  input  logic [WIRES-1:0] fail,
  input  logic [WIRES-1:0] verified,
  input  logic [WIRES-1:0] settled,
  input  logic [WIRES-1:0] framed,
  input  logic [WIRES-1:0] confirmed,
  input  logic             align_done,
  input  logic             sync_hold,
  output logic [3:0]       state,
  output logic             state_start,
  output logic             restart,
  output logic             align_start,
  output logic             home_set,     // the wires keep their phase as the alignment's start code
  output logic             search_active,
  output logic [1:0]       search_kind,
  output logic             search_start,
  output logic             search_count,
  output logic             search_end,
  output logic [2:0]       search_step,
  output logic             beyond,
  output logic             keep_offsets,
  output logic             plus_start,
  output logic             minus_start,
  // shared arithmetic of the reference levels, one wire's sampler a word
  input  logic [7:0]       ratio,
  output logic             bus_request,
  output logic [3:0]       bus_wire,
  input  logic [47:0]      bus_codes,
  input  logic [31:0]      bus_offsets,
  input  logic [27:0]      bus_levels,
  output logic             result_valid,
  output logic [3:0]       result_wire,
  output logic [1:0]       result_op,
  output logic [1:0]       result_sampler,
  output logic [7:0]       result_code,
  output logic [6:0]       result_level,
  output logic             result_fail,
  output logic             fail_unverified,
  output logic             fail_unsettled,
  output logic             fail_unframed,
  output logic             fail_unconfirmed,
  output logic             sync,
  output logic             trained,
  output logic [15:0]      train_cycles
);
  import letnull_pkg::*;

  // TIME-OUTS IN WORDS
  localparam int T_IDLE = 2;
  localparam int T_SYNC = 8;
  localparam int T_OFFSET = 112;
  localparam int T_VERIFY = 57;     // seven rounds of 8 words, three of them beyond the held code
  localparam int T_ALIGN = 128 * WIRES;
  localparam int T_ACQUIRE = 256;
  localparam int T_LEVEL = 240;     // each of the two level searches, 480 together
  localparam int T_RELOCK = 128;
  localparam int T_FRAME = 192;
  localparam int T_CONFIRM = 64;

  // A decision reaches the word register up to 21.75 ns after its window, and the trim gates
  // settle a 64-code step to 0.2 LSB in 13 ns at ss_hot, so 4 words cover both.
  localparam int BLANK = 4;         // words from a code change until its decisions are counted
  localparam int OFFSET_COUNT = 4;
  localparam int LEVEL_COUNT = 16;
  localparam int SETTLE_MIN = 16;

  logic [3:0]  next;
  logic [11:0] timer;
  logic [4:0]  word;               // word within a search step or verify round
  logic [2:0]  step;
  logic        round;
  logic        last_word;
  logic        steps_over;
  logic [WIRES-1:0] clear;
  logic        running;
  logic        homed;              // a start code for the alignment is kept
  logic        aligned;            // this training's alignment is over

  assign clear = ~fail;
  assign restart = retrain;
  assign search_step = step;
  assign beyond = round;

  // SEARCH STEPS
  // A step is a blank of 4 words, then 4 or 16 counted words; the code changes on
  // the last counted word.
  always_comb begin
    logic [4:0] counted;
    counted = (state == FULL || state == SMALL) ? 5'(LEVEL_COUNT) : 5'(OFFSET_COUNT);
    search_active = (state == OFFSET || state == VERIFY || state == FULL || state == SMALL) && !state_start;
    search_kind = (state == VERIFY) ? KIND_VERIFY : (state == FULL) ? KIND_FULL
                : (state == SMALL) ? KIND_SMALL : KIND_OFFSET;
    search_start = (state == OFFSET || state == VERIFY || state == FULL || state == SMALL) && state_start;
    search_count = search_active && word >= 5'(BLANK);
    last_word = (word == 5'(BLANK) + counted - 5'd1);
    search_end = search_active && last_word;
    steps_over = search_end && step == 3'd7 && state != VERIFY;
  end

  // REFERENCE ARITHMETIC
  // Operands of one wire's sampler are taken from the bus in one word and the result
  // is written back in the next, so the two steps overlap.
  logic        operand_valid;
  logic [1:0]  operand_op;
  logic [3:0]  operand_wire;
  logic [1:0]  operand_sampler;
  logic [7:0]  operand_code;
  logic [7:0]  operand_offset;
  logic [6:0]  operand_full;
  logic [6:0]  operand_other;
  logic [1:0]  item_op;
  logic [1:0]  item_sampler;
  logic        item_valid;

  always_comb begin
    item_valid = 1'b0;
    item_op = RESULT_FULL;
    item_sampler = timer[1:0];
    bus_wire = timer[5:2];
    if (state == FULL_CALC) begin
      item_valid = timer < 12'd64;
    end else if (state == VREF_CALC) begin
      item_valid = timer < 12'd96;
      item_op = RESULT_VREF;
      if (timer >= 12'd64) begin
        item_op = RESULT_CENTRE;
        item_sampler = {timer[0], 1'b0};
        bus_wire = timer[4:1];
      end
    end
    bus_request = state == FULL_CALC || state == VREF_CALC;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      operand_valid <= 1'b0;
      operand_op <= RESULT_FULL;
      operand_wire <= '0;
      operand_sampler <= '0;
      operand_code <= 8'h80;
      operand_offset <= 8'h80;
      operand_full <= '0;
      operand_other <= '0;
    end else begin
      operand_valid <= item_valid;
      operand_op <= item_op;
      operand_wire <= bus_wire;
      operand_sampler <= item_sampler;
      if (item_op == RESULT_CENTRE) begin
        operand_code <= item_sampler[1] ? bus_codes[31:24] : bus_codes[7:0];
        operand_full <= item_sampler[1] ? bus_levels[20:14] : bus_levels[6:0];
        operand_other <= item_sampler[1] ? bus_levels[27:21] : bus_levels[13:7];
      end else begin
        operand_code <= bus_codes[8 * (int'(item_sampler) + int'(item_sampler[1]) + 1) +: 8];
        operand_full <= bus_levels[7 * item_sampler +: 7];
        operand_other <= '0;
      end
      operand_offset <= bus_offsets[8 * item_sampler +: 8];
    end
  end

  function automatic logic signed [9:0] to_twos(input logic [7:0] code);
    return code[7] ? 10'(code[6:0]) : -10'(code[6:0]);
  endfunction

  function automatic logic [7:0] to_code(input logic signed [9:0] value);
    logic signed [9:0] limited;
    limited = (value > 10'sd127) ? 10'sd127 : (value < -10'sd127) ? -10'sd127 : value;
    return limited[9] ? {1'b0, 7'(-limited)} : {1'b1, limited[6:0]};
  endfunction

  always_comb begin
    logic              minus;
    logic signed [9:0] relative;
    logic [6:0]        floor;
    logic [6:0]        scaled;
    logic signed [9:0] chosen;
    logic signed [9:0] spread;

    // levels are measured from each sampler's own offset code, downward for -error
    minus = operand_sampler[0];
    spread = $signed({3'd0, operand_full}) - $signed({3'd0, operand_other});
    relative = minus ? to_twos(operand_offset) - to_twos(operand_code)
                     : to_twos(operand_code) - to_twos(operand_offset);
    floor = operand_full - (operand_full >> 2);
    scaled = 7'((15'(ratio) * 15'(operand_full)) >> 8);
    chosen = 10'(scaled);
    if (chosen < 10'(floor)) chosen = 10'(floor);
    if (chosen > relative - 10'sd1) chosen = relative - 10'sd1;

    result_valid = operand_valid;
    result_wire = operand_wire;
    result_op = operand_op;
    result_sampler = operand_sampler;
    result_level = (relative > 10'sd127) ? 7'd127 : (relative < 0) ? 7'd0 : relative[6:0];
    result_fail = (operand_op != RESULT_CENTRE) && (operand_code[6:0] == 7'h7F || relative <= 0);
    if (operand_op == RESULT_VREF && 10'(floor) > relative - 10'sd1) result_fail = 1'b1;
    if (operand_op == RESULT_CENTRE)
      result_code = to_code(to_twos(operand_code) + (spread >>> 1));
    else
      result_code = to_code(to_twos(operand_offset) + (minus ? -chosen : chosen));
  end

  assign keep_offsets = (state == PREPARE) && timer == 12'd0;
  assign plus_start = (state == PREPARE) && timer == 12'd1;
  assign minus_start = (state == PREPARE) && timer == 12'd2;

  // STATE ORDER AND TIME-OUTS
  always_comb begin
    next = state;
    fail_unverified = 1'b0;
    fail_unsettled = 1'b0;
    fail_unframed = 1'b0;
    fail_unconfirmed = 1'b0;
    case (state)
      IDLE:      if (timer == 12'(T_IDLE - 1)) next = SYNC;
      SYNC:      if (timer == 12'(T_SYNC - 1)) next = OFFSET;
      OFFSET:    if (steps_over || timer == 12'(T_OFFSET - 1)) next = VERIFY;
      VERIFY: begin
        if ((search_end && round && (verified & clear) == clear) || timer >= 12'(T_VERIFY - 1)) begin
          next = PREPARE;
          fail_unverified = 1'b1;
        end
      end
      PREPARE:   if (timer == 12'd2) next = homed ? ALIGN : ACQUIRE;
      ALIGN:     if ((align_done && !state_start) || timer == 12'(T_ALIGN - 1)) next = ACQUIRE;
      ACQUIRE: begin
        if ((timer >= 12'(SETTLE_MIN) && (settled & clear) == clear) || timer == 12'(T_ACQUIRE - 1)) begin
          next = aligned ? FULL : ALIGN;
          fail_unsettled = 1'b1;
        end
      end
      FULL:      if (steps_over || timer == 12'(T_LEVEL - 1)) next = FULL_CALC;
      FULL_CALC: if (timer == 12'd64) next = SMALL;
      SMALL:     if (steps_over || timer == 12'(T_LEVEL - 1)) next = VREF_CALC;
      VREF_CALC: if (timer == 12'd96) next = RELOCK;
      RELOCK: begin
        if ((timer >= 12'(SETTLE_MIN) && (settled & clear) == clear) || timer == 12'(T_RELOCK - 1)) begin
          next = FRAME;
          fail_unsettled = 1'b1;
        end
      end
      FRAME: begin
        if (((framed & clear) == clear && !state_start) || timer == 12'(T_FRAME - 1)) begin
          next = CONFIRM;
          fail_unframed = 1'b1;
        end
      end
      CONFIRM: begin
        if (((confirmed & clear) == clear && !state_start) || timer == 12'(T_CONFIRM - 1)) begin
          next = DONE;
          fail_unconfirmed = 1'b1;
        end
      end
      default: ;
    endcase
    if (state == DONE || state == IDLE) begin
      fail_unverified = 1'b0;
      fail_unsettled = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      state_start <= 1'b1;
      timer <= '0;
      word <= '0;
      step <= '0;
      round <= 1'b0;
    end else if (retrain) begin
      state <= IDLE;
      state_start <= 1'b1;
      timer <= '0;
      word <= '0;
      step <= '0;
      round <= 1'b0;
    end else if (next != state) begin
      state <= next;
      state_start <= 1'b1;
      timer <= '0;
      word <= '0;
      step <= '0;
      round <= 1'b0;
    end else begin
      state_start <= 1'b0;
      if (state != DONE) timer <= timer + 12'd1;
      if (search_active) begin
        if (last_word) begin
          word <= '0;
          step <= step + 3'd1;
          round <= ~round;
        end else begin
          word <= word + 5'd1;
        end
      end
    end
  end

  assign align_start = (state == ALIGN) && state_start;
  assign home_set = align_start && !homed;

  // ALIGNMENT START CODE
  // The first training acquires the phase before it aligns, and every later training
  // aligns at that same code before it acquires, so the marker and the loads are read
  // with one timing whatever the drift.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      homed <= 1'b0;
      aligned <= 1'b0;
    end else if (retrain) begin
      aligned <= 1'b0;
    end else begin
      if (home_set) homed <= 1'b1;
      if (state == ALIGN && next != ALIGN) aligned <= 1'b1;
    end
  end

  assign sync = (state != IDLE) && !sync_hold;
  assign trained = (state == DONE);

  // TRAINING TIME
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b1;
      train_cycles <= '0;
    end else if (retrain) begin
      running <= 1'b1;
      train_cycles <= '0;
    end else if (running) begin
      if (state == DONE) running <= 1'b0;
      else if (train_cycles != 16'hFFFF) train_cycles <= train_cycles + 16'd1;
    end
  end
endmodule
