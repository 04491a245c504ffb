// Proportional-integral loop filter and delta-sigma modulator
module loop_filter (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       run_i,         // loop closed this cycle
  input  logic       update_i,      // integrate this cycle's error
  input  logic [9:0] center_i,      // integrator value while the loop is open
  input  logic [6:0] error_i,       // e, whole eighths, signed
  input  logic [6:0] ki_i,          // {shift, mantissa}: m 2^s / 32 fine LSB per eighth
  input  logic [6:0] kp_i,
  input  logic [9:0] upper_i,       // highest integrator value, whole codes
  output logic [9:0] fine_o,        // next fine code, combinational
  output logic [9:0] integ_o,       // integrator, whole codes
  output logic       limit_o,       // the integrator met upper_i at this update
  output logic       sat_o
);

  // A cycle that does not integrate sees no error
  logic signed [6:0] error;
  assign error = update_i ? error_i : '0;

  // Integral term: mantissa times error, shifted, in 1/32 of a fine LSB
  logic signed [11:0] ki_prod;
  logic signed [18:0] ki_term;
  assign ki_prod = error * $signed({1'b0, ki_i[3:0]});
  assign ki_term = $signed({{7{ki_prod[11]}}, ki_prod}) <<< ki_i[6:4];

  logic [14:0]        integ_q;
  logic signed [18:0] sum;
  logic [14:0]        integ_new;
  logic               low, high;
  assign sum       = $signed({4'b0000, integ_q}) + ki_term;
  assign low       = sum[18];
  assign high      = !low && sum[17:5] > {3'b000, upper_i};
  assign integ_new = low ? '0 : high ? {upper_i, 5'b11111} : sum[14:0];

  // Proportional term in whole fine codes, rounded down; dropped at the upper limit
  logic signed [11:0] kp_prod;
  logic signed [18:0] kp_scaled;
  logic signed [12:0] kp_codes;
  assign kp_prod   = error * $signed({1'b0, kp_i[3:0]});
  assign kp_scaled = $signed({{7{kp_prod[11]}}, kp_prod}) <<< kp_i[6:4];
  assign kp_codes  = high ? '0 : $signed(kp_scaled[17:5]);

  // First-order delta-sigma on the five fraction bits; its carry and the
  // proportional term join the whole code in one addition
  logic [4:0]         dither_q;
  logic [5:0]         dither_sum;
  logic signed [13:0] fine_sum;
  logic               fine_low, fine_high;
  assign dither_sum = {1'b0, dither_q} + {1'b0, integ_new[4:0]};
  assign fine_sum   = $signed({4'b0000, integ_new[14:5]}) + kp_codes + $signed({13'd0, dither_sum[5]});
  assign fine_low   = fine_sum[13];
  assign fine_high  = !fine_low && fine_sum[12:10] != '0;
  assign fine_o     = fine_low ? '0 : fine_high ? '1 : fine_sum[9:0];

  assign integ_o = integ_q[14:5];
  assign limit_o = high;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      integ_q  <= {10'd512, 5'd0};
      dither_q <= '0;
      sat_o    <= 1'b0;
    end else begin
      integ_q  <= run_i ? integ_new : {center_i, 5'd0};
      dither_q <= run_i ? dither_sum[4:0] : '0;
      sat_o    <= update_i && (low || fine_low || fine_high || (upper_i == '1 && high));
    end
  end

endmodule
