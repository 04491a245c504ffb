// phase_decode: TDC word -> DCO phase Phi, in eighths of a DCO cycle, mod 512.
//
// q = {b, a, ph[7:0]}: ph[k] is ring phase k sampled at the ref_clk edge (ph[k]
// rises k*T/8 after ph[0], each high for half a cycle); a = counter A, which
// increments just after each rise of ph0; b = register B, A captured at each rise
// of ph4. The count of whole cycles comes from whichever of A, B did not just
// change, so it needs no calibration (embedded TDC with the counter bits joined
// to the ring phase: Moore, "Circuits and Techniques for Cell-based Analog Design
// Automation in Advanced Processes", ch. 4).
//
// theta (0..7): the ideal pattern for theta has ph[theta..theta-3] high and the
// rest low (indices mod 8). Agreement with it is the window sum
// W(c) = ph[c] + ph[c-1] + ph[c-2] + ph[c-3]; theta is the c of largest W
// (least Hamming distance). Ties: the candidates whose predecessor c-1 also has
// the largest W are preferred, then the lowest c. A single metastable pair at a
// boundary (ph[c+1] and ph[c-3] both high or both low) ties c with c+1 and gives
// c+1, the later phase, whose counter (A for 4, B for 0) changed half a DCO cycle
// earlier. model/phase.py decode() is the bit-exact reference.
//
// count = theta < 4 ? B + 1 : A (mod 64);  Phi = 8*count + theta (mod 512).
module phase_decode #(
  parameter int unsigned CountW = 6,
  localparam int unsigned QW    = 2 * CountW + 8,
  localparam int unsigned PhiW  = CountW + 3
) (
  input  logic [QW-1:0]   q_i,     // {b, a, ph[7:0]}
  output logic [PhiW-1:0] phi_o    // {count, theta}
);

  logic [7:0]        ph;
  logic [CountW-1:0] a, b;
  assign ph = q_i[7:0];
  assign a  = q_i[CountW+7:8];
  assign b  = q_i[2*CountW+7:CountW+8];

  // Window sums as threshold flags, so the decode is a few gate levels deep:
  // ge[k][c] = (W(c) >= k), k = 1..4. The largest W is the highest k that any
  // window reaches; best[c] marks the windows that reach it (all eight when ph is
  // all zero, where every W is 0).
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

  assign best  = (ge4 != '0) ? ge4 :
                 (ge3 != '0) ? ge3 :
                 (ge2 != '0) ? ge2 :
                 (ge1 != '0) ? ge1 : '1;
  assign later = best & {best[6:0], best[7]};   // c whose predecessor c-1 is also best
  assign pick  = (later != '0) ? later : best;

  // Lowest set bit of pick.
  always_comb begin
    theta = '0;
    for (int c = 7; c >= 0; c--) begin
      if (pick[c]) theta = 3'(c);
    end
  end

  assign count = theta[2] ? a : b + 1'b1;
  assign phi_o = {count, theta};

endmodule
