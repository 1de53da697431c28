// Control and status registers of the slice, read one word after the address.
module letnull_regs #(parameter int WIRES = 16) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               we,
  input  logic [7:0]         addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0]        wdata,         // fields are at most 8 bits wide
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0]        rdata,
  // controls
  output logic               retrain,
  output logic               tx_user,
  output logic [1:0]         mode,          // 0 tracking, 1 frozen codes, 2 loopback
  output logic [7:0]         ratio,
  output logic [3:0]         wire_select,
  output logic               phase_write,
  output logic [3:0]         phase_target,
  output logic [5:0]         code_write,
  output logic [7:0]         code_value,
  // status
  input  logic               trained,
  input  logic [3:0]         state,
  input  logic [WIRES-1:0]   fail,
  input  logic [3:0]         phase_index,   // of the wire on the bus
  input  logic [6:0]         full_level,
  input  logic [6:0]         small_level,
  input  logic [47:0]        wire_codes,
  input  logic [WIRES-1:0]   mismatch,
  input  logic               counting,      // errors are counted once trained
  input  logic [WIRES-1:0]   step_up,
  input  logic [WIRES-1:0]   step_down,
  input  logic [15:0]        train_cycles
);
  localparam logic [7:0] CTRL = 8'h00, STATUS = 8'h01, VREF_RATIO = 8'h02, WIRE_SEL = 8'h03,
                         PHASE = 8'h04, LEVELS = 8'h05, CODE_DA = 8'h08, CODE_ENB = 8'h0D,
                         ERRORS = 8'h0E, UPDATES = 8'h0F, TRAIN_CYCLES = 8'h10;

  logic        clear;
  logic [15:0] errors;
  logic [15:0] early_steps;
  logic [15:0] late_steps;

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tx_user <= 1'b0;
      mode <= 2'd0;
      ratio <= 8'd205;
      wire_select <= '0;
    end else if (we) begin
      case (addr)
        CTRL: begin
          tx_user <= wdata[1];
          mode <= (wdata[3:2] == 2'd3) ? 2'd0 : wdata[3:2];
        end
        VREF_RATIO: ratio <= wdata[7:0];
        WIRE_SEL: wire_select <= wdata[3:0];
        default: ;
      endcase
    end
  end

  assign retrain = we && addr == CTRL && wdata[0];
  assign clear = (we && addr == CTRL && wdata[4]) || (we && addr == WIRE_SEL && wdata[3:0] != wire_select);
  assign phase_write = we && addr == PHASE && mode == 2'd1;
  assign phase_target = wdata[3:0];
  assign code_value = wdata[7:0];

  always_comb begin
    for (int i = 0; i < 6; i++) code_write[i] = we && mode == 2'd1 && addr == CODE_DA + 8'(i);
  end

  // COUNTERS OF THE SELECTED WIRE
  // Only the wire in WIRE_SEL is counted, and a new selection clears the counts. Writing
  // the selected wire again keeps them, so a read can select its wire first.
  function automatic logic [15:0] bump(input logic [15:0] count, input logic event_seen);
    return (event_seen && count != 16'hFFFF) ? count + 16'd1 : count;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      errors <= '0;
      early_steps <= '0;
      late_steps <= '0;
    end else if (clear) begin
      errors <= '0;
      early_steps <= '0;
      late_steps <= '0;
    end else begin
      errors <= bump(errors, counting && mismatch[wire_select]);
      early_steps <= bump(early_steps, step_up[wire_select]);
      late_steps <= bump(late_steps, step_down[wire_select]);
    end
  end

  // READS

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= '0;
    end else begin
      rdata <= '0;
      case (addr)
        CTRL:         rdata <= {26'd0, 2'd0, mode, tx_user, 1'b0};
        STATUS:       rdata <= {16'(fail), 8'd0, state, 2'd0, ~trained, trained};
        VREF_RATIO:   rdata <= {24'd0, ratio};
        WIRE_SEL:     rdata <= {28'd0, wire_select};
        PHASE:        rdata <= {28'd0, phase_index};
        LEVELS:       rdata <= {16'd0, 1'b0, small_level, 1'b0, full_level};
        ERRORS:       rdata <= {16'd0, errors};
        UPDATES:      rdata <= {late_steps, early_steps};
        TRAIN_CYCLES: rdata <= {16'd0, train_cycles};
        default: if (addr >= CODE_DA && addr <= CODE_ENB) rdata <= {24'd0, wire_codes[8 * (addr - CODE_DA) +: 8]};
      endcase
    end
  end
endmodule
