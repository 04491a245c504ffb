// TDC word to DCO phase
module phase_decode #(
  parameter int unsigned CountW = 6,
  localparam int unsigned QW    = 2 * CountW + 8,
  localparam int unsigned PhiW  = CountW + 3
) (
  input  logic [QW-1:0]   q_i,     // {b, a, ph[7:0]}
  output logic [PhiW-1:0] phi_o    // {count, theta}, eighths of a DCO cycle
);

  logic [7:0]        ph;
  logic [CountW-1:0] a, b;
  assign ph = q_i[7:0];
  assign a  = q_i[CountW+7:8];
  assign b  = q_i[2*CountW+7:CountW+8];

  // Window sums W(c) = ph[c] + ph[c-1] + ph[c-2] + ph[c-3] as threshold flags
  logic [7:0]        ge1, ge2, ge3, ge4, best, later, pick;
  logic [2:0]        theta;
  logic [CountW-1:0] count;

  always_comb begin
    for (int c = 0; c < 8; c++) begin
      logic w0, w1, w2, w3;
      w0 = ph[c];
      w1 = ph[(c + 7) % 8];
      w2 = ph[(c + 6) % 8];
      w3 = ph[(c + 5) % 8];
      ge1[c] = w0 | w1 | w2 | w3;
      ge2[c] = (w0 & w1) | (w0 & w2) | (w0 & w3) | (w1 & w2) | (w1 & w3) | (w2 & w3);
      ge3[c] = (w0 & w1 & w2) | (w0 & w1 & w3) | (w0 & w2 & w3) | (w1 & w2 & w3);
      ge4[c] = w0 & w1 & w2 & w3;
    end
  end

  // Keep the windows of the largest sum. On a tie, a window whose predecessor
  // also ties wins: a metastable pair at a boundary then decodes to the later
  // eighth, whose counter changed half a DCO cycle earlier and has settled.
  assign best  = (ge4 != '0) ? ge4 :
                 (ge3 != '0) ? ge3 :
                 (ge2 != '0) ? ge2 :
                 (ge1 != '0) ? ge1 : '1;
  assign later = best & {best[6:0], best[7]};
  assign pick  = (later != '0) ? later : best;

  // Take the lowest picked window
  always_comb begin
    theta = '0;
    for (int c = 7; c >= 0; c--) begin
      if (pick[c]) theta = 3'(c);
    end
  end

  // Count from the counter that did not just change: B + 1 before ph4 rises, A after
  assign count = theta[2] ? a : b + 1'b1;
  assign phi_o = {count, theta};

endmodule
