// Training states and arithmetic steps shared by the sequencer and the wires.
package letnull_pkg;
  localparam logic [3:0] IDLE = 4'd0, SYNC = 4'd1, OFFSET = 4'd2, VERIFY = 4'd3,
                         PREPARE = 4'd4, ALIGN = 4'd5, ACQUIRE = 4'd6, FULL = 4'd7,
                         FULL_CALC = 4'd8, SMALL = 4'd9, VREF_CALC = 4'd10, RELOCK = 4'd11,
                         FRAME = 4'd12, CONFIRM = 4'd13, DONE = 4'd14;

  localparam logic [1:0] RESULT_FULL = 2'd0, RESULT_VREF = 2'd1, RESULT_CENTRE = 2'd2;

  localparam logic [1:0] KIND_OFFSET = 2'd0, KIND_VERIFY = 2'd1, KIND_FULL = 2'd2, KIND_SMALL = 2'd3;

  localparam logic [15:0] MARKER = 16'hFF00;

  // Sampler ladder code, offset binary: +m is 128 + m and -m is 127 - m.
  function automatic logic [7:0] ladder_code(input logic [7:0] code);
    return {code[7], code[6:0] ^ {7{~code[7]}}};
  endfunction
endpackage
