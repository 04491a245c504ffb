// Phase capture and difference
module phase_meter (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [19:0] tdc_q_i,
  input  logic [10:0] n_eff_i,      // N_eff, 5.6
  output logic [8:0]  dphi_o,       // dPhi[n] in eighths, mod 512
  output logic [6:0]  error_o,      // e[n] = 8 N_eff - dPhi[n], whole eighths, limited to +-32
  output logic        valid_o
);

  // Decode ahead of the falling-edge capture: tdc_q settles about 0.6 ns after
  // the rising edge at the slow corner and holds until the next one, so the
  // decode has most of the first half cycle and the capture sits mid-window.
  // The captured phase needs no reset; it is used only once valid_o is high.
  logic [8:0] phi, phi_cap;
  phase_decode #(.CountW(6)) u_decode (
    .q_i   (tdc_q_i),
    .phi_o (phi)
  );

  always_ff @(negedge clk_i) phi_cap <= phi;

  // Carry the three fraction bits of 8 N_eff into the whole eighths, so the
  // target averages to 8 N_eff over eight cycles and the error stays whole
  logic [2:0] fraction_q;
  logic [3:0] fraction_sum;
  assign fraction_sum = {1'b0, fraction_q} + {1'b0, n_eff_i[2:0]};

  // The second half cycle holds one subtraction for each result. The base of
  // e comes from registers, and the wrap of dPhi is the borrow of its own
  // subtraction, so e needs no compare after it.
  logic [8:0]         phi_prev_q;
  logic [9:0]         base;
  logic [9:0]         difference;
  logic signed [10:0] residue, error;
  logic [1:0]         seen_q;
  assign base       = 10'(n_eff_i[10:3]) + 10'(phi_prev_q) + 10'(fraction_sum[3]);
  assign residue    = $signed({1'b0, base}) - $signed({2'b00, phi_cap});
  assign difference = {1'b0, phi_cap} - {1'b0, phi_prev_q};
  assign error      = difference[9] ? residue - 11'sd512 : residue;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phi_prev_q <= '0;
      dphi_o     <= '0;
      error_o    <= '0;
      fraction_q <= '0;
      seen_q     <= '0;
    end else begin
      phi_prev_q <= phi_cap;
      dphi_o     <= difference[8:0];
      error_o    <= (error[10:5] == '0 || error[10:5] == '1) ? error[6:0] :
                    error[10] ? -7'sd32 : 7'sd31;
      fraction_q <= fraction_sum[2:0];
      seen_q     <= {seen_q[0], 1'b1};
    end
  end

  assign valid_o = seen_q[1];

endmodule
