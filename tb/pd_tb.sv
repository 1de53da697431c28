// Phase detector against every row of the integrating truth table.
`timescale 1ns / 1ps
module pd_tb;
  logic [18:0]       data;
  logic [17:0]       error;
  logic [15:0]       early;
  logic [15:0]       late;
  logic signed [3:0] net;

  letnull_pd dut (.*);

  int cases = 0;
  int failures = 0;

  // Rows of Fig. 13 as {D(n-2), D(n-1), D(n), D(n+1), E(n-1), E(n)}, 2 for X, and the
  // expected answer: 1 early, -1 late, 0 no information.
  int rows [16][7] = '{
    '{2, 0, 0, 0, 1, 1,  0}, '{2, 0, 0, 1, 1, 0, -1}, '{2, 0, 1, 0, 0, 0,  0}, '{2, 0, 1, 1, 0, 1, -1},
    '{2, 1, 0, 0, 0, 1, -1}, '{2, 1, 0, 1, 0, 0,  0}, '{2, 1, 1, 0, 1, 0, -1}, '{2, 1, 1, 1, 1, 1,  0},
    '{0, 0, 0, 2, 1, 1,  0}, '{1, 0, 0, 2, 0, 1,  1}, '{0, 0, 1, 2, 1, 0,  1}, '{1, 0, 1, 2, 1, 0,  0},
    '{0, 1, 0, 2, 0, 0,  0}, '{1, 1, 0, 2, 1, 0,  1}, '{0, 1, 1, 2, 0, 1,  1}, '{1, 1, 1, 2, 1, 1,  0}
  };

  // Place bit n at window position j of the word, fill the rest with full bits that
  // give no updates, and read the answer for position j.
  task automatic try_row(input int r, input int x, input int j);
    int d [4];
    int e [2];
    int answer;
    int seen;
    for (int k = 0; k < 4; k++) d[k] = (rows[r][k] == 2) ? x : rows[r][k];
    e[0] = rows[r][4];
    e[1] = rows[r][5];
    data = '0;
    error = '1;
    // n is at data[16 - j]
    data[18 - j] = d[0];
    data[17 - j] = d[1];
    data[16 - j] = d[2];
    data[15 - j] = d[3];
    error[17 - j] = e[0];
    error[16 - j] = e[1];
    #1;
    seen = early[15 - j] ? 1 : late[15 - j] ? -1 : 0;
    answer = rows[r][6];
    cases++;
    if (seen != answer || (early[15 - j] && late[15 - j])) begin
      failures++;
      $display("row %0d x %0d position %0d: got %0d, expected %0d", r, x, j, seen, answer);
    end
  endtask

  initial begin
    for (int r = 0; r < 16; r++)
      for (int x = 0; x < 2; x++)
        for (int j = 0; j < 16; j += 5) try_row(r, x, j);

    // one early update in each group of four, then one late in each
    data = '0;
    error = '1;
    for (int g = 0; g < 4; g++) begin
      // row 1 0 0 X 0 1 at position 4 g + 1
      data[18 - (4 * g + 1)] = 1'b1;
      error[17 - (4 * g + 1)] = 1'b0;
    end
    #1;
    cases++;
    if (net != 4'sd4 || early == '0) begin
      failures++;
      $display("four early groups gave net %0d", net);
    end
    data = '0;
    error = '1;
    for (int g = 0; g < 4; g++) begin
      // row X 0 0 1 1 0 at position 4 g + 1
      data[15 - (4 * g + 1)] = 1'b1;
      error[16 - (4 * g + 1)] = 1'b0;
    end
    #1;
    cases++;
    if (net != -4'sd4 || late == '0) begin
      failures++;
      $display("four late groups gave net %0d", net);
    end

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end
endmodule
