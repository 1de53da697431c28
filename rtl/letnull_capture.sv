// Capture of one wire's nibbles, its sample streams and its framed word.
module letnull_capture (
  input  logic        clk_cap,
  input  logic        clk_word,
  input  logic        rst_cap_n,
  input  logic        rst_n,
  input  logic [23:0] nibbles,       // {enb, epb, db, ena, epa, da}, q3 the oldest bit
  input  logic        loopback,
  input  logic [15:0] tx_word,
  input  logic [1:0]  select,        // framed word 0, 1, 8 or 9 bits earlier than the newest
  output logic [15:0] data,          // samples of this word, bit 15 the oldest
  output logic [15:0] error_plus,
  output logic [15:0] error_minus,
  output logic [2:0]  data_before,   // last three data samples of the previous word, bit 0 the newest
  output logic [1:0]  error_before,  // last two E samples of the previous word
  output logic        plus_before,   // last +error and -error samples of the previous word
  output logic        minus_before,
  output logic [15:0] framed,        // word that the register will take
  output logic [15:0] hits,          // marker found ending 0..15 bits before the newest sample
  output logic        fall_match,    // the falling-edge capture held the nibbles of the rising one
  output logic [15:0] word           // word register
);
  logic [23:0] newer;
  logic [23:0] older;
  logic [14:0] history;
  logic [1:0]  e_history;
  logic        p_history;
  logic        m_history;
  logic [30:0] window;

  // CAPTURE POINT
  // Every clk_cap edge takes the nibbles, so at a word edge the register holds the
  // captures of the two clk_cap edges before it.
  always_ff @(posedge clk_cap or negedge rst_cap_n) begin
    if (!rst_cap_n) begin
      newer <= '0;
      older <= '0;
    end else begin
      newer <= nibbles;
      older <= newer;
    end
  end

  // LOAD POSITION
  // The data bits are taken again on the falling edge of clk_cap, two forwarded-clock
  // cycles before the next rising edge. Both captures hold the same load exactly when
  // the newest load came in the first half of the capture period.
  logic [7:0] fall_data;

  always_ff @(negedge clk_cap or negedge rst_cap_n) begin
    if (!rst_cap_n) fall_data <= '0;
    else fall_data <= {nibbles[15:12], nibbles[3:0]};
  end

  always_ff @(posedge clk_cap or negedge rst_cap_n) begin
    if (!rst_cap_n) fall_match <= 1'b0;
    else fall_match <= fall_data == {nibbles[15:12], nibbles[3:0]};
  end

  // SAMPLE STREAMS
  // Half a's bit of a nibble position comes one UI before half b's.
  function automatic logic [7:0] interleave(input logic [3:0] a, input logic [3:0] b);
    return {a[3], b[3], a[2], b[2], a[1], b[1], a[0], b[0]};
  endfunction

  always_comb begin
    if (loopback) begin
      data = tx_word;
      error_plus = tx_word;
      error_minus = tx_word;
    end else begin
      data        = {interleave(older[3:0], older[15:12]), interleave(newer[3:0], newer[15:12])};
      error_plus  = {interleave(older[7:4], older[19:16]), interleave(newer[7:4], newer[19:16])};
      error_minus = {interleave(older[11:8], older[23:20]), interleave(newer[11:8], newer[23:20])};
    end
  end

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      e_history <= '0;
      p_history <= 1'b0;
      m_history <= 1'b0;
    end else begin
      history <= data[14:0];
      e_history <= error_plus[1:0] ^ ~error_minus[1:0];
      p_history <= error_plus[0];
      m_history <= error_minus[0];
    end
  end

  assign data_before = history[2:0];
  assign error_before = e_history;
  assign plus_before = p_history;
  assign minus_before = m_history;

  // FRAMING
  assign window = {history, data};

  always_comb begin
    case (select)
      2'd0: framed = window[15:0];
      2'd1: framed = window[16:1];
      2'd2: framed = window[23:8];
      default: framed = window[24:9];
    endcase
    // PRBS7 never runs eight ones, so the end of a run of eight ones is the middle of
    // the marker; its zeros need not be checked.
    for (int o = 0; o < 16; o++) hits[o] = (&window[o + 8 +: 8]) & ~window[o + 7];
  end

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) word <= '0;
    else word <= framed;
  end
endmodule
