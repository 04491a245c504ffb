// Proportional-integral loop filter
module loop_filter (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        run_i,         // loop closed this cycle
  input  logic        update_i,      // integrate this cycle's error
  input  logic [9:0]  center_i,      // integrator value while the loop is open
  input  logic [8:0]  residue_i,     // (8 N_eff - dPhi) mod 512
  input  logic [8:0]  target_i,      // 8 N_eff in whole eighths, as the residue took it
  input  logic [6:0]  ki_i,          // {shift, mantissa}: m 2^s / 32 fine LSB per eighth
  input  logic [6:0]  kp_i,
  input  logic [11:0] upper_i,       // highest integrator value, 10.2
  output logic [14:0] code_o,        // code word, 10.5, combinational
  output logic [11:0] integ_o,       // integrator, 10.2
  output logic        limit_o,       // the integrator met upper_i at this update
  output logic        sat_o
);

  // Error in whole eighths, limited to +-32
  logic              negative;
  logic signed [9:0] error_full;
  logic signed [6:0] error;
  assign negative   = residue_i > target_i;
  assign error_full = {negative, residue_i};
  always_comb begin
    if (error_full < -10'sd32)     error = -7'sd32;
    else if (error_full > 10'sd31) error = 7'sd31;
    else                           error = error_full[6:0];
  end

  // Gain terms: mantissa times error, shifted, in 1/32 of a fine LSB
  logic signed [11:0] ki_prod, kp_prod;
  logic signed [18:0] ki_term, kp_term;
  assign ki_prod = error * $signed({1'b0, ki_i[3:0]});
  assign kp_prod = error * $signed({1'b0, kp_i[3:0]});
  assign ki_term = $signed({{7{ki_prod[11]}}, ki_prod}) <<< ki_i[6:4];
  assign kp_term = $signed({{7{kp_prod[11]}}, kp_prod}) <<< kp_i[6:4];

  // Both terms share the sign of e, so the code word needs no wait for the
  // integrator's clamp. At the upper limit the proportional term is dropped.
  logic [14:0]        integ_q;
  logic signed [18:0] upper, sum_i, sum_c;
  logic [14:0]        integ_new, code_new;
  logic               low_i, low_c, high_i, over_c;
  assign upper  = $signed({4'b0000, upper_i, 3'b111});
  assign sum_i  = $signed({4'b0000, integ_q}) + ki_term;
  assign sum_c  = sum_i + kp_term;
  assign low_i  = sum_i[18];
  assign low_c  = sum_c[18];
  assign high_i = sum_i > upper;
  assign over_c = !low_c && sum_c[17:15] != '0;
  assign integ_new = low_i ? '0 : high_i ? upper[14:0] : sum_i[14:0];
  assign code_new  = low_c ? '0 : high_i ? upper[14:0] : over_c ? '1 : sum_c[14:0];

  assign code_o  = update_i ? code_new : integ_q;
  assign integ_o = integ_q[14:3];
  assign limit_o = update_i && high_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      integ_q <= {10'd512, 5'd0};
      sat_o   <= 1'b0;
    end else begin
      if (!run_i)        integ_q <= {center_i, 5'd0};
      else if (update_i) integ_q <= integ_new;
      sat_o <= update_i && (low_i || low_c || over_c || (upper_i == '1 && high_i));
    end
  end

endmodule
