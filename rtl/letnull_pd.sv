// Integrating Mueller-Muller phase detector over one word of data and error samples.
module letnull_pd (
  input  logic [18:0]       data,        // D, oldest in bit 18: three bits of the previous word, then this word
  input  logic [17:0]       error,       // E = Errp xor Errn, oldest in bit 17: two bits of the previous word, then this word
  output logic [15:0]       early,       // window early, a later phase is wanted
  output logic [15:0]       late,
  output logic signed [3:0] net          // early less late updates, at most four
);
  // Truth table of the integrating receiver from "An Improved Update Rate CDR for
  // Interference Robust Broadband Human Body Communication Receiver", section V-C
  // (Fig. 13). Bit n is judged with its next bit, so the last bit of this word waits
  // for the next word and the last bit of the previous word is judged here.
  function automatic logic [1:0] decide(input logic d2, d1, d0, dn, e1, e0);
    logic is_late;
    logic is_early;
    is_late  = ({d1, d0, dn, e1, e0} == 5'b00110) || ({d1, d0, dn, e1, e0} == 5'b01101)
            || ({d1, d0, dn, e1, e0} == 5'b10001) || ({d1, d0, dn, e1, e0} == 5'b11010);
    is_early = ({d2, d1, d0, e1, e0} == 5'b10001) || ({d2, d1, d0, e1, e0} == 5'b00110)
            || ({d2, d1, d0, e1, e0} == 5'b11010) || ({d2, d1, d0, e1, e0} == 5'b01101);
    return {is_early, is_late};
  endfunction

  always_comb begin
    logic [1:0] r;
    for (int j = 0; j < 16; j++) begin
      // bit n at data[16 - j], D(n-2) at data[18 - j], D(n+1) at data[15 - j]
      r = decide(data[18 - j], data[17 - j], data[16 - j], data[15 - j], error[17 - j], error[16 - j]);
      early[15 - j] = r[1];
      late[15 - j] = r[0];
    end
  end

  // UPDATES OF THE WORD
  // Four bits at a time give one update when their updates agree. This caps a word
  // at four updates and keeps the sum to a few cells.
  always_comb begin
    logic [3:0] any_early;
    logic [3:0] any_late;
    net = '0;
    for (int g = 0; g < 4; g++) begin
      any_early[g] = |early[4 * g +: 4];
      any_late[g] = |late[4 * g +: 4];
      net = net + $signed({3'd0, any_early[g] & ~any_late[g]}) - $signed({3'd0, any_late[g] & ~any_early[g]});
    end
  end
endmodule
