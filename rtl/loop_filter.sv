// Proportional-integral loop filter and delta-sigma modulator
module loop_filter (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       run_i,         // loop closed this cycle
  input  logic       update_i,      // integrate this cycle's error
  input  logic [9:0] center_i,      // integrator value while the loop is open
  input  logic [4:0] error_i,       // e, whole eighths, signed
  input  logic       slow_gear_i,   // next cycle in the 100 kHz gear
  input  logic [6:0] ki_fast_i,     // {shift, mantissa}: m 2^s / 32 fine LSB per eighth
  input  logic [6:0] kp_fast_i,
  input  logic [6:0] ki_slow_i,
  input  logic [6:0] kp_slow_i,
  input  logic [9:0] upper_i,       // highest integrator value, whole codes
  output logic [9:0] fine_o,        // next fine code, combinational
  output logic [9:0] integ_o,       // integrator, whole codes
  output logic       limit_o,       // the integrator met upper_i at this update
  output logic       sat_o
);

  // The gear's gains are registered, so their choice is off the long path. The
  // proportional gain is taken in whole fine LSB per eighth, m 2^s / 32 rounded
  // down and at most 7: the proportional term is added in whole codes, and with
  // the loop's delay of three cycles a gain above 10 would make it peak.
  logic [6:0] ki_i, kp_gear;
  logic [2:0] kp_i;
  logic [11:0] kp_wide;
  assign kp_gear = slow_gear_i ? kp_slow_i : kp_fast_i;
  assign kp_wide = 12'(kp_gear[3:0]) << kp_gear[6:4];
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ki_i <= '0;
      kp_i <= '0;
    end else begin
      ki_i <= slow_gear_i ? ki_slow_i : ki_fast_i;
      kp_i <= (kp_wide[11:8] != '0) ? 3'd7 : kp_wide[7:5];
    end
  end

  // A cycle that does not integrate sees no error
  logic signed [4:0] error;
  assign error = update_i ? error_i : '0;

  // Integral term: mantissa times error, shifted, in 1/32 of a fine LSB
  logic signed [9:0] ki_prod;
  logic signed [17:0] ki_term;
  assign ki_prod = error * $signed({1'b0, ki_i[3:0]});
  assign ki_term = $signed({{8{ki_prod[9]}}, ki_prod}) <<< ki_i[6:4];

  logic [14:0]        integ_q;
  logic signed [17:0] sum;
  logic [14:0]        integ_new;
  logic               low, high;
  assign sum       = $signed({3'b000, integ_q}) + ki_term;
  assign low       = sum[17];
  assign high      = !low && sum[16:5] > {2'b00, upper_i};
  assign integ_new = low ? '0 : high ? {upper_i, 5'b11111} : sum[14:0];

  // Proportional term in whole fine codes: Kp times the size of e, its sign
  // taken in the addition below. The upper limit holds the integrator only.
  logic [4:0] error_size;
  logic [7:0] kp_size;
  logic       kp_down;
  assign kp_down    = error[4];
  assign error_size = kp_down ? 5'(-error) : 5'(error);
  assign kp_size    = 8'(error_size) * 8'(kp_i);

  // First-order delta-sigma on the five fraction bits; its carry and the
  // proportional term join the whole code in one addition. The carry is formed
  // beside the clamps, not after them: a clamp at 0 leaves the fraction 0 and
  // one at the limit leaves it all ones.
  logic [4:0]         dither_q, dither_next;
  logic [5:0]         dither_sum;
  logic               carry;
  logic signed [13:0] fine_sum;
  logic               fine_low, fine_high;
  assign dither_sum  = {1'b0, dither_q} + {1'b0, sum[4:0]};
  assign carry       = low ? 1'b0 : high ? dither_q != '0 : dither_sum[5];
  assign dither_next = low ? dither_q : high ? dither_q - 1'b1 : dither_sum[4:0];
  assign fine_sum    = {4'b0000, integ_new[14:5]} + {{6{kp_down}}, kp_down ? ~kp_size : kp_size}
                     + 14'(kp_down) + 14'(carry);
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
      dither_q <= run_i ? dither_next : '0;
      sat_o    <= update_i && (low || fine_low || fine_high || (upper_i == '1 && high));
    end
  end

endmodule
