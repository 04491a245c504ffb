// Phase capture and difference
module phase_meter (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [19:0] tdc_q_i,
  input  logic [10:0] n_eff_i,      // N_eff, 5.6
  output logic [8:0]  dphi_o,       // dPhi[n] in eighths, mod 512
  output logic [8:0]  residue_o,    // (8 N_eff - dPhi[n]) mod 512, whole eighths
  output logic [8:0]  target_o,     // the whole eighths of 8 N_eff taken this cycle
  output logic        valid_o
);

  // Capture on the falling edge: tdc_q settles about 0.6 ns after the rising
  // edge at the slow corner and holds until the next one, so the capture sits
  // in the middle of the stable window.
  logic [19:0] q_cap;
  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) q_cap <= '0;
    else         q_cap <= tdc_q_i;
  end

  logic [8:0] phi;
  phase_decode #(.CountW(6)) u_decode (
    .q_i   (q_cap),
    .phi_o (phi)
  );

  // Carry the three fraction bits of 8 N_eff into the whole eighths, so the
  // target averages to 8 N_eff over eight cycles and the error stays whole
  logic [2:0] fraction_q;
  logic [3:0] fraction_sum;
  logic [8:0] target;
  assign fraction_sum = {1'b0, fraction_q} + {1'b0, n_eff_i[2:0]};
  assign target       = 9'(n_eff_i[10:3]) + 9'(fraction_sum[3]);

  // Only the decode and one subtraction per result sit in this half cycle.
  // The base of the residue comes from registers and has the whole cycle.
  logic [8:0] phi_prev_q, base;
  logic [1:0] seen_q;
  assign base = target + phi_prev_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phi_prev_q <= '0;
      dphi_o     <= '0;
      residue_o  <= '0;
      target_o   <= 9'd128;
      fraction_q <= '0;
      seen_q     <= '0;
    end else begin
      phi_prev_q <= phi;
      dphi_o     <= phi - phi_prev_q;
      residue_o  <= base - phi;
      target_o   <= target;
      fraction_q <= fraction_sum[2:0];
      seen_q     <= {seen_q[0], 1'b1};
    end
  end

  assign valid_o = seen_q[1];

endmodule
