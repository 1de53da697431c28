// Sixteen-wire receive slice logic with the far die's transmit side.
module letnull_top #(parameter int WIRES = 16) (
  input  logic                  clk_cap,
  input  logic                  clk_word,
  input  logic                  rst_n,
  input  logic                  reg_we,
  input  logic [7:0]            reg_addr,
  input  logic [31:0]           reg_wdata,
  output logic [31:0]           reg_rdata,
  input  logic [WIRES*24-1:0]   nibbles,
  output logic [WIRES*4-1:0]    phase_gray,
  output logic [WIRES*48-1:0]   sampler_codes,
  output logic [WIRES-1:0]      equ,
  output logic                  sync,
  output logic [WIRES-1:0]      slip,
  output logic                  word_swallow,
  input  logic [WIRES*16-1:0]   tx_user,
  output logic [WIRES*16-1:0]   tx_words,
  output logic [WIRES*16-1:0]   rx_words,
  output logic [WIRES-1:0]      fail,
  output logic                  trained
);
  import letnull_pkg::*;

  logic [1:0] word_sync;
  logic [1:0] cap_sync;
  logic       rst_word_n;
  logic       rst_cap_n;

  // RESET RELEASE
  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) word_sync <= '0;
    else word_sync <= {word_sync[0], 1'b1};
  end

  always_ff @(posedge clk_cap or negedge rst_n) begin
    if (!rst_n) cap_sync <= '0;
    else cap_sync <= {cap_sync[0], 1'b1};
  end

  assign rst_word_n = word_sync[1];
  assign rst_cap_n = cap_sync[1];

  // REGISTERS AND SEQUENCER
  logic        retrain;
  logic        tx_user_on;
  logic [1:0]  mode;
  logic [7:0]  ratio;
  logic [3:0]  wire_select;
  logic        phase_write;
  logic [3:0]  phase_target;
  logic [5:0]  code_write;
  logic [7:0]  code_value;
  logic [3:0]  state;
  logic        state_start;
  logic        restart;
  logic        align_start;
  logic        home_set;
  logic        search_active;
  logic [1:0]  search_kind;
  logic        search_start;
  logic        search_count;
  logic        search_end;
  logic [2:0]  search_step;
  logic        beyond;
  logic        keep_offsets;
  logic        plus_start;
  logic        minus_start;
  logic        bus_request;
  logic [3:0]  calc_wire;
  logic        result_valid;
  logic [3:0]  result_wire;
  logic [1:0]  result_op;
  logic [1:0]  result_sampler;
  logic [7:0]  result_code;
  logic [6:0]  result_level;
  logic        result_fail;
  logic [3:0]  align_wire;
  logic        fail_unverified;
  logic        fail_unsettled;
  logic        fail_unframed;
  logic        fail_unconfirmed;
  logic        sequencer_sync;
  logic [15:0] train_cycles;
  logic        align_done;
  logic        sync_hold;

  logic [WIRES-1:0]    verified;
  logic [WIRES-1:0]    settled;
  logic [WIRES-1:0]    framed_ok;
  logic [WIRES-1:0]    frame_event;
  logic [WIRES-1:0]    confirmed;
  logic [WIRES-1:0]    mismatch;
  logic [WIRES-1:0]    step_up;
  logic [WIRES-1:0]    step_down;
  logic [WIRES*4-1:0]  phase_index;
  logic [WIRES*32-1:0] offsets;
  logic [WIRES*28-1:0] levels;
  logic [WIRES*7-1:0]  small_level;
  logic [WIRES-1:0]    found;
  logic [WIRES*4-1:0]  position;
  logic [WIRES-1:0]    fall_match;
  logic                load_slip;
  logic [WIRES*16-1:0] framed;
  logic [WIRES*48-1:0] wire_codes;     // sign and magnitude, as the searches hold them

  // WIRE BUS
  // One wire's state is brought out at a time: the wire under arithmetic, the wire
  // being aligned, or else the wire in WIRE_SEL.
  logic [3:0]  bus_wire;
  logic [47:0] bus_codes;
  logic [31:0] bus_offsets;
  logic [27:0] bus_levels;
  logic [6:0]  bus_small;
  logic [3:0]  bus_phase;
  logic        bus_found;
  logic [3:0]  bus_position;
  logic        bus_fall_match;

  assign bus_wire = bus_request ? calc_wire : (state == ALIGN) ? align_wire : wire_select;
  assign bus_codes = wire_codes[bus_wire * 48 +: 48];
  assign bus_offsets = offsets[bus_wire * 32 +: 32];
  assign bus_levels = levels[bus_wire * 28 +: 28];
  assign bus_small = small_level[bus_wire * 7 +: 7];
  assign bus_phase = phase_index[bus_wire * 4 +: 4];
  assign bus_found = found[bus_wire];
  assign bus_position = position[bus_wire * 4 +: 4];
  assign bus_fall_match = fall_match[bus_wire];

  letnull_regs #(.WIRES(WIRES)) regs (
    .clk(clk_word), .rst_n(rst_word_n), .we(reg_we), .addr(reg_addr), .wdata(reg_wdata),
    .rdata(reg_rdata), .retrain, .tx_user(tx_user_on), .mode, .ratio, .wire_select,
    .phase_write, .phase_target, .code_write, .code_value, .trained, .state, .fail,
    .phase_index(bus_phase), .full_level(bus_levels[6:0]), .small_level(bus_small),
    .wire_codes(bus_codes), .mismatch,
    .counting(trained), .step_up, .step_down, .train_cycles
  );

  letnull_sequencer #(.WIRES(WIRES)) sequencer (
    .clk(clk_word), .rst_n(rst_word_n), .retrain, .fail, .verified, .settled,
    .framed(framed_ok), .confirmed, .align_done, .sync_hold, .state, .state_start, .restart,
    .align_start, .home_set, .search_active, .search_kind, .search_start, .search_count, .search_end,
    .search_step, .beyond, .keep_offsets, .plus_start, .minus_start, .ratio, .bus_request,
    .bus_wire(calc_wire), .bus_codes, .bus_offsets, .bus_levels, .result_valid, .result_wire,
    .result_op, .result_sampler, .result_code, .result_level, .result_fail, .fail_unverified,
    .fail_unsettled, .fail_unframed, .fail_unconfirmed, .sync(sequencer_sync), .trained,
    .train_cycles
  );

  letnull_word_align #(.WIRES(WIRES)) word_align (
    .clk(clk_word), .rst_n(rst_word_n), .start(align_start), .fail, .found(bus_found),
    .position(bus_position), .fall_match(bus_fall_match), .wire_index(align_wire), .load_slip,
    .word_swallow,
    .sync_hold, .done(align_done)
  );

  assign sync = sequencer_sync;

  logic sync_last;
  logic sync_start;

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) sync_last <= 1'b0;
    else sync_last <= sequencer_sync;
  end

  assign sync_start = sequencer_sync && !sync_last;

  // MODES
  logic tracking;
  logic frozen;
  logic loopback;

  assign tracking = state == ACQUIRE || state == RELOCK || (state == DONE && mode == 2'd0);
  assign frozen = mode == 2'd1;
  assign loopback = mode == 2'd2;

  // TRANSMIT WORDS
  logic [15:0] sent;

  letnull_prbs7 transmit (.clk(clk_word), .rst_n(rst_word_n), .load(1'b0), .word(sent));

  // Registered, so no path runs from the tx_user pins into the receive logic.
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) tx_words <= '0;
    else for (int w = 0; w < WIRES; w++) tx_words[w * 16 +: 16] <= tx_user_on ? tx_user[w * 16 +: 16] : sent;
  end

  // CHECKER REFERENCE
  // A second generator restarts on the marker of the lowest clear wire, so every
  // framed wire's word is compared with it in the same word cycle.
  logic [15:0] expected_word;
  logic        expected_valid;
  logic        expected_load;
  logic [3:0]  lead;
  logic        lead_found;

  always_comb begin
    lead = '0;
    lead_found = 1'b0;
    for (int w = WIRES - 1; w >= 0; w--) begin
      if (!fail[w]) begin
        lead = 4'(w);
        lead_found = 1'b1;
      end
    end
    expected_load = lead_found && (frame_event[lead] || ((state == FRAME || state == CONFIRM || loopback)
                    && (framed_ok[lead] || loopback) && framed[lead * 16 +: 16] == MARKER));
  end

  letnull_prbs7 expected (
    .clk(clk_word), .rst_n(rst_word_n), .load(expected_load), .word(expected_word)
  );

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) expected_valid <= 1'b0;
    else if (restart) expected_valid <= 1'b0;
    else if (expected_load) expected_valid <= 1'b1;
  end

  // WIRES
  for (genvar w = 0; w < WIRES; w++) begin : lane
    letnull_wire #(.NUMBER(w)) wire_slice (
      .clk_cap, .clk_word, .rst_cap_n, .rst_n(rst_word_n),
      .nibbles(nibbles[w * 24 +: 24]), .tx_word(tx_words[w * 16 +: 16]),
      .state, .state_start, .restart, .sync_start, .home_set, .search_active, .search_kind, .search_start,
      .search_count, .search_end, .search_step, .beyond, .keep_offsets, .plus_start,
      .minus_start, .result_valid, .result_wire, .result_op, .result_sampler, .result_code,
      .result_level, .result_fail, .fail_unverified, .fail_unsettled, .fail_unframed,
      .fail_unconfirmed,
      .expected_word, .expected_valid,
      .tracking, .frozen, .loopback,
      .phase_write(phase_write && wire_select == 4'(w)), .phase_target,
      .align_slip(load_slip && align_wire == 4'(w)),
      .code_write(wire_select == 4'(w) ? code_write : 6'd0), .code_value,
      .phase_gray(phase_gray[w * 4 +: 4]), .phase_index(phase_index[w * 4 +: 4]),
      .codes(wire_codes[w * 48 +: 48]), .equ(equ[w]), .slip(slip[w]),
      .word(rx_words[w * 16 +: 16]), .framed(framed[w * 16 +: 16]), .found(found[w]),
      .position(position[w * 4 +: 4]), .fall_match(fall_match[w]),
      .mismatch(mismatch[w]), .step_up(step_up[w]), .step_down(step_down[w]),
      .offsets(offsets[w * 32 +: 32]), .levels(levels[w * 28 +: 28]),
      .small_level(small_level[w * 7 +: 7]),
      .verified(verified[w]), .settled(settled[w]), .is_framed(framed_ok[w]),
      .frame_event(frame_event[w]),
      .confirmed(confirmed[w]), .fail(fail[w])
    );

    // SAMPLER LADDER CODES
    for (genvar s = 0; s < 6; s++) begin : sampler
      assign sampler_codes[w * 48 + s * 8 +: 8] = ladder_code(wire_codes[w * 48 + s * 8 +: 8]);
    end
  end
endmodule
