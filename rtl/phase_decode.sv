// TDC word to DCO phase
module phase_decode #(
  parameter int unsigned CountW = 6,
  localparam int unsigned QW    = 2 * CountW + 8,
  localparam int unsigned PhiW  = CountW + 3
) (
  input  logic [QW-1:0]   q_i,     // {b, a, ph[7:0]}
  output logic [PhiW-1:0] phi_o    // {count, theta}, eighths of a DCO cycle
);

  // theta is the window c of largest W(c) = ph[c] + ph[c-1] + ph[c-2] + ph[c-3].
  // On a tie a window whose predecessor also ties wins, then the lowest: a
  // metastable pair at a boundary decodes to the later eighth, whose counter
  // changed half a DCO cycle earlier and has settled.
  function automatic logic [2:0] best_window(input logic [7:0] ph);
    int unsigned sum [8];
    int unsigned top;
    logic [7:0]  best;
    top = 0;
    for (int c = 0; c < 8; c++) begin
      sum[c] = ph[c] + ph[(c + 7) % 8] + ph[(c + 6) % 8] + ph[(c + 5) % 8];
      if (sum[c] > top) top = sum[c];
    end
    for (int c = 0; c < 8; c++) best[c] = sum[c] == top;
    for (int c = 0; c < 8; c++) if (best[c] && best[(c + 7) % 8]) return 3'(c);
    for (int c = 0; c < 8; c++) if (best[c]) return 3'(c);
    return 3'd0;
  endfunction

  // Tabulate the rule for all 256 patterns at elaboration, so synthesis sees
  // the bare 8-input function
  function automatic logic [767:0] theta_table();
    logic [767:0] entries;
    for (int p = 0; p < 256; p++) entries[3 * p +: 3] = best_window(8'(p));
    return entries;
  endfunction

  localparam logic [767:0] ThetaTable = theta_table();

  logic [7:0]        ph;
  logic [CountW-1:0] a, b, count;
  logic [2:0]        theta;
  assign ph    = q_i[7:0];
  assign a     = q_i[CountW+7:8];
  assign b     = q_i[2*CountW+7:CountW+8];
  assign theta = ThetaTable[3 * ph +: 3];

  // Count from the counter that did not just change: B + 1 before ph4 rises, A after
  assign count = theta[2] ? a : b + 1'b1;
  assign phi_o = {count, theta};

endmodule
