// Training of a near die against a far die through a behavioural front end.
`timescale 1ps / 1ps
module system_tb;
  localparam int WIRES = 16;
  localparam int UI = 625;
  localparam int WINDOW = 575;
  localparam int LSB_UV = 4000;            // sampler step, microvolts
  localparam int LEVEL_UV = 260000;        // full-bit level at the integrator output

  // CASE
  int far_delay_words = 3;                 // far die leaves reset this many words later
  int data_delay_ps = 1900;                // driver to integrator, beyond the forwarded clock's delay
  int beyond_wire = -1;                    // wire whose +error sampler of half a has an offset beyond range
  int swallow_extra = 0;                   // sync outcome: bits that every div starts late by
  int retrain_after_far_reset = -1;        // words that the far die stays in reset before a retrain
  int frozen_walk = 0;                     // walk wire 3's phase half a turn in frozen mode
  int loopback = 0;
  int word_limit = 2600;

  // CLOCKS
  logic clk_cap = 1'b0;
  logic clk_word = 1'b0;
  logic far_word = 1'b0;
  always #2500 clk_cap = ~clk_cap;
  always @(posedge clk_cap) clk_word <= ~clk_word;
  always #5000 far_word = ~far_word;

  // NEAR DIE
  logic                 rst_n = 1'b0;
  logic                 reg_we = 1'b0;
  logic [7:0]           reg_addr = '0;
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

  letnull_top #(.WIRES(WIRES)) near (.*);

  // FAR DIE
  logic                 far_rst_n = 1'b0;
  logic [31:0]          far_rdata;
  logic [WIRES*16-1:0]  far_words;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [WIRES*4-1:0]   far_gray;
  logic [WIRES*48-1:0]  far_codes;
  logic [WIRES-1:0]     far_equ, far_slip, far_fail;
  logic                 far_sync, far_swallow, far_trained;
  logic [WIRES*16-1:0]  far_rx;
  /* verilator lint_on UNUSEDSIGNAL */

  letnull_top #(.WIRES(WIRES)) far (
    .clk_cap(far_word), .clk_word(far_word), .rst_n(far_rst_n), .reg_we(1'b0), .reg_addr(8'h0),
    .reg_wdata(32'h0), .reg_rdata(far_rdata), .nibbles('0), .phase_gray(far_gray),
    .sampler_codes(far_codes), .equ(far_equ), .sync(far_sync), .slip(far_slip),
    .word_swallow(far_swallow), .tx_user('0), .tx_words(far_words), .rx_words(far_rx),
    .fail(far_fail), .trained(far_trained)
  );

  // SENT BITS
  // Bit index 16 j + i is bit 15 - i of the far word sent in far word cycle j.
  localparam int KEEP = 1 << 16;
  logic [WIRES-1:0] sent [KEEP];
  int far_cycle = 0;

  always @(posedge far_word) begin
    for (int i = 0; i < 16; i++)
      for (int w = 0; w < WIRES; w++) sent[(far_cycle * 16 + i) % KEEP][w] = far_words[w * 16 + 15 - i];
    far_cycle++;
  end

  // FRONT END
  // Each wire's stream position moves by 2 bits per slip and per swallowed near
  // cycle, and by one bit for every UI that its phase carries the window.
  int offset_uv [WIRES][6];
  int skew_ps [WIRES];
  int shift_bits [WIRES];
  int unwrapped [WIRES];
  logic [3:0] last_gray [WIRES];
  int near_shift = 0;
  logic sync_seen = 1'b0;
  int captures = 0;

  function automatic int gray_to_binary(input logic [3:0] g);
    logic [3:0] b;
    b[3] = g[3];
    for (int i = 2; i >= 0; i--) b[i] = b[i + 1] ^ g[i];
    return int'(b);
  endfunction

  // ladder code back to a signed code; -0 reads as 0
  function automatic int code_value(input logic [7:0] c);
    logic [6:0] magnitude;
    magnitude = c[7] ? c[6:0] : ~c[6:0];
    return c[7] ? int'(magnitude) : -int'(magnitude);
  endfunction

  function automatic int level_uv(input int w, input int n, input int residual);
    int bit_now, bit_near, overlap;
    bit_now = sent[n % KEEP][w] ? 1 : -1;
    bit_near = sent[(residual >= 0 ? n + 1 : n - 1) % KEEP][w] ? 1 : -1;
    overlap = WINDOW - ((residual >= 0 ? residual : -residual) + WINDOW / 2 - UI / 2 > 0
                        ? (residual >= 0 ? residual : -residual) + WINDOW / 2 - UI / 2 : 0);
    return (LEVEL_UV / WINDOW) * (bit_now * overlap + bit_near * (WINDOW - overlap));
  endfunction

  initial begin
    for (int w = 0; w < WIRES; w++) begin
      skew_ps[w] = (w * 37) % 120 - 60;
      shift_bits[w] = 0;
      unwrapped[w] = 0;
      last_gray[w] = '0;
      for (int k = 0; k < 6; k++) offset_uv[w][k] = ((w * 7 + k * 13) % 21 - 10) * 1000;
    end
  end

  always @(posedge clk_word) begin
    for (int w = 0; w < WIRES; w++) begin
      int now, delta;
      now = gray_to_binary(phase_gray[w * 4 +: 4]);
      delta = now - gray_to_binary(last_gray[w]);
      if (delta > 8) delta -= 16;
      if (delta < -8) delta += 16;
      unwrapped[w] += delta;
      last_gray[w] = phase_gray[w * 4 +: 4];
      if (slip[w]) shift_bits[w] += 2;
      if (sync && !sync_seen) shift_bits[w] = swallow_extra;
    end
    if (word_swallow) near_shift += 2;
  end

  always @(posedge clk_word) begin
    sync_seen <= sync;
  end

  always @(posedge clk_cap) begin
    int base;
    captures++;
    base = captures * 8 - 112;
    for (int w = 0; w < WIRES; w++) begin
      int delay, whole, residual, first;
      logic [23:0] nib;
      delay = unwrapped[w] * 78 - data_delay_ps + skew_ps[w] + 5 * UI;
      whole = (delay + 100 * UI + UI / 2) / UI - 100;
      residual = delay - whole * UI;
      // A slip delays div by 1250 ps against the capture point in the middle of the
      // deserialiser's 5 ns word, so a third slip makes the capture take the load before.
      first = base + whole + shift_bits[w] + near_shift - ((shift_bits[w] / 2) % 4 >= 2 ? 8 : 0);
      nib = nibbles[w * 24 +: 24];
      if (sync_seen) begin
        for (int k = 0; k < 8; k++) begin
          int n, half, lvl, slot;
          n = first + k;
          half = k % 2;
          lvl = (first >= 0 && !equ[w]) ? level_uv(w, n, residual) : 0;
          if (first < 0 && !equ[w]) lvl = -LEVEL_UV;
          for (int role = 0; role < 3; role++) begin
            int threshold;
            logic decided;
            slot = half * 3 + role;
            threshold = code_value(sampler_codes[w * 48 + slot * 8 +: 8]) * LSB_UV - offset_uv[w][slot];
            if (w == beyond_wire && slot == 1) threshold -= 600000;
            decided = lvl > threshold;
            nib[slot * 4 + 3 - k / 2] = decided;
          end
        end
      end
      nibbles[w * 24 +: 24] <= nib;
    end
  end

  // RUN
  task automatic read_register(input logic [7:0] address, output logic [31:0] value);
    @(negedge clk_word);
    reg_addr = address;
    @(negedge clk_word);
    value = reg_rdata;
  endtask

  int failures = 0;
  int delay_found = -1;

  initial begin
    int words;
    int errors;
    int cycles;
    logic [WIRES-1:0] expected_fail;
    logic [31:0] value;
    void'($value$plusargs("far_delay=%d", far_delay_words));
    void'($value$plusargs("data_delay=%d", data_delay_ps));
    void'($value$plusargs("beyond=%d", beyond_wire));
    void'($value$plusargs("extra=%d", swallow_extra));
    void'($value$plusargs("retrain=%d", retrain_after_far_reset));
    void'($value$plusargs("frozen=%d", frozen_walk));
    void'($value$plusargs("loopback=%d", loopback));
    repeat (4) @(negedge clk_word);
    rst_n = 1'b1;
    repeat (far_delay_words) @(negedge clk_word);
    far_rst_n = 1'b1;
    words = 0;
    while (!trained && words < word_limit) begin
      @(negedge clk_word);
      words++;
    end
    write_register(8'h03, 32'd0);
    write_register(8'h00, 32'h10);
    repeat (100) @(negedge clk_word);
    read_register(8'h0E, value);
    errors = value;
    read_register(8'h10, value);
    cycles = value;
    check_delivery();

    expected_fail = '0;
    if (beyond_wire >= 0) expected_fail[beyond_wire] = 1'b1;
    if (!trained) failures++;
    if (fail != expected_fail) failures++;
    if (errors != 0) failures++;
    // RETRAIN AFTER A FAR-DIE RESET
    if (retrain_after_far_reset >= 0) begin
      int first_delay;
      first_delay = delay_found;
      @(negedge clk_word);
      far_rst_n = 1'b0;
      repeat (2 + retrain_after_far_reset) @(negedge clk_word);
      far_rst_n = 1'b1;
      write_register(8'h00, 32'h1);
      words = 0;
      while (!trained && words < word_limit) begin
        @(negedge clk_word);
        words++;
      end
      check_delivery();
      $display("retrain_words = %0d", words);
      $display("word_delay_first = %0d", first_delay);
      if (!trained || fail != expected_fail) failures++;
      if (delay_found != first_delay) begin
        failures++;
        $display("retrained delay %0d, first %0d", delay_found, first_delay);
      end
    end

    // FROZEN WALK
    if (frozen_walk != 0) begin
      int start_phase;
      int target;
      int steps;
      int quiet;
      logic [3:0] last;
      write_register(8'h00, 32'h4);
      write_register(8'h03, 32'd3);
      start_phase = gray_to_binary(phase_gray[15:12]);
      target = (start_phase + 8) % 16;
      write_register(8'h04, 32'(target));
      last = phase_gray[15:12];
      steps = 0;
      quiet = 99;
      for (int t = 0; t < 80; t++) begin
        @(negedge clk_word);
        if (phase_gray[15:12] != last) begin
          int changed;
          changed = 0;
          for (int b = 0; b < 4; b++) changed += int'(phase_gray[12 + b] != last[b]);
          if (changed != 1 || quiet < 5) begin
            failures++;
            $display("frozen walk changed %b to %b after %0d quiet words", last, phase_gray[15:12], quiet);
          end
          steps++;
          quiet = 0;
          last = phase_gray[15:12];
        end else begin
          quiet++;
        end
      end
      $display("frozen_walk_steps = %0d", steps);
      if (gray_to_binary(phase_gray[15:12]) != target || steps != 8) failures++;
      write_register(8'h00, 32'h0);
    end

    // LOOPBACK
    if (loopback != 0) begin
      int mismatches;
      write_register(8'h00, 32'h8);
      repeat (70) @(negedge clk_word);
      write_register(8'h00, 32'h18);
      mismatches = 0;
      for (int t = 0; t < 20; t++) begin
        logic [WIRES*16-1:0] sent_now;
        sent_now = tx_words;
        @(negedge clk_word);
        if (rx_words != sent_now) mismatches++;
      end
      read_register(8'h0E, value);
      $display("loopback_mismatches = %0d", mismatches);
      $display("loopback_checker_errors = %0d", value);
      if (mismatches != 0 || value != 0) failures++;
    end

    $display("trained = %0d", trained);
    $display("train_cycles = %0d", cycles);
    $display("fail_bits = %0d", $countones(fail));
    $display("fail = %04h, expected %04h", fail, expected_fail);
    $display("checker_errors_wire0 = %0d", errors);
    $display("word_delay = %0d", delay_found);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // DELIVERY
  // Every clear wire must deliver the far die's words bit for bit, all at one word delay.
  logic [WIRES*16-1:0] far_history [64];
  int far_index = 0;
  always @(posedge clk_word) begin
    far_history[far_index % 64] <= far_words;
    far_index <= far_index + 1;
  end

  task automatic check_delivery();
    logic [WIRES*16-1:0] received [40];
    int stamp [40];
    int matched [WIRES];
    for (int t = 0; t < 40; t++) begin
      @(negedge clk_word);
      received[t] = rx_words;
      stamp[t] = far_index;
    end
    for (int w = 0; w < WIRES; w++) begin
      matched[w] = -1;
      for (int d = 1; d < 20; d++) begin
        int good;
        good = 0;
        for (int t = 0; t < 40; t++)
          if (received[t][w * 16 +: 16] == far_history[(stamp[t] - 1 - d) % 64][w * 16 +: 16]) good++;
        if (good == 40 && matched[w] < 0) matched[w] = d;
      end
    end
    delay_found = -1;
    for (int w = 0; w < WIRES; w++) begin
      if (w == beyond_wire) continue;
      if (matched[w] < 0) begin
        failures++;
        $display("wire %0d delivers no far word at any delay", w);
      end else if (delay_found < 0) begin
        delay_found = matched[w];
      end else if (matched[w] != delay_found) begin
        failures++;
        $display("wire %0d delivers at %0d words, wire before at %0d", w, matched[w], delay_found);
      end
    end
  endtask

  task automatic write_register(input logic [7:0] address, input logic [31:0] value);
    @(negedge clk_word);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge clk_word);
    reg_we = 1'b0;
  endtask

  // STATE TRACE
  logic [3:0] last_state = '0;
  always @(posedge clk_word) begin
    if (near.state != last_state) $display("word %0d: state %0d, fail bits %04h", $time / 10000, near.state, fail);
    last_state <= near.state;
  end
endmodule
