// pi_filter: frequency error and proportional-integral filter of the loop (R3).
//
//   dPhi[n] = Phi[n] - Phi[n-1]                  mod 512, eighths of a DCO cycle
//   e[n]    = 8*N_eff - dPhi[n]                  eighths, N_eff's 3 fraction bits kept
//   I[n]    = clamp(I[n-1] + Ki*e[n])            10.8, clamp to [0, 1023 + 255/256]
//   code[n] = clamp(I[n] + Kp*e[n])              10.8, to dsm1
//   N_eff   = N_target                           adaptive
//           = N_target - round(N_target*gb/128)  fallback (to 1/64)
//
// Fixed point. N_eff_q = 64*N_eff; e_q = 8*e = N_eff_q - 8*dPhi (13 bits signed);
// Ki, Kp unsigned 4.8. Each gain term, in 1/256 of a fine LSB, is Ki*e_q/8
// rounded to nearest, halves up: floor((Ki*e_q + 4)/8). Gains: Ki = g/K with
// K = 8*LSB/f_ref ~ 0.036 eighth per LSB: Ki_fast ~ 3.5 (g = 0.125, 1 MHz),
// Ki_slow ~ 0.44 (g = 0.0157, 100 kHz).
//
// Timing. phi_i comes from the falling-edge capture, so everything from it to
// the rising edge has half a reference cycle. The arithmetic is arranged so
// that only a short subtract and two multiply-adds sit on that path:
//   e_q = 8*e_hi + nf, with nf = N_eff_q mod 8 (static) and
//   e_hi = (N_eff_q div 8 + Phi[n-1]) - Phi[n] - 512*wrap,
//   so floor((K*e_q + 4)/8) = K*e_hi + r(K), r(K) = floor((K*nf + 4)/8) static;
//   both gain terms share e's sign (Ki, Kp >= 0), so the code word is
//   clamp(I[n-1] + r(Ki) + r(Kp) + (Ki + Kp)*e_hi), equal to clamp(I[n] + Kp*e[n])
//   even when I[n] is clamped, and needs no wait for the integrator's clamp.
// Sums of registered and static values (the bases, Ki + Kp) have a whole cycle.
// Estimated at the slow corner this path still needs about twice the half cycle:
// docs/failures.md.
//
// Until a first Phi has been registered after reset, dPhi is undefined and the
// integrator holds.
module pi_filter #(
  parameter int unsigned PhiW   = 9,    // Phi, eighths mod 2^PhiW
  parameter int unsigned IntW   = 10,   // fine code integer bits
  parameter int unsigned FracW  = 8,    // fraction bits dithered by dsm1
  parameter int unsigned GainW  = 12,   // Ki, Kp: unsigned 4.8
  parameter int unsigned NW     = 11,   // N_target: 5.6
  parameter int unsigned GuardW = 4,    // gb, in 1/128
  localparam int unsigned CodeW = IntW + FracW
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              run_i,           // loop closed (adaptive or fallback)
  input  logic              preload_i,       // load I with {preload_code_i, 0}; wins over run_i
  input  logic [IntW-1:0]   preload_code_i,  // the manual fine code
  input  logic [PhiW-1:0]   phi_i,           // Phi[n]
  input  logic [NW-1:0]     n_target_i,      // N_target, already clamped to 8.0-16.0
  input  logic              fallback_i,
  input  logic [GuardW-1:0] guard_i,
  input  logic              gear_slow_i,     // 0: 1 MHz gear, 1: 100 kHz gear
  input  logic [GainW-1:0]  ki_fast_i, kp_fast_i, ki_slow_i, kp_slow_i,
  output logic [CodeW-1:0]  code_o,          // code word of this cycle, to dsm1
  output logic              sat_o            // I or code clamped at the last edge
);

  localparam int unsigned EHiW = PhiW + 1;              // e_hi: -455..128
  localparam int unsigned SumW = CodeW + 6;             // bases + products, with sign
  localparam logic signed [SumW-1:0] CodeMax = (1 << CodeW) - 1;

  // ---- N_eff in 1/64, split into N_eff div 8 and the static fraction nf ----
  logic [NW+GuardW-1:0] guard_prod;
  logic [NW-1:0]        guard_off, n_eff;
  logic [2:0]           nf;
  assign guard_prod = n_target_i * guard_i;
  assign guard_off  = NW'((guard_prod + (NW+GuardW)'(64)) >> 7);
  assign n_eff      = fallback_i ? n_target_i - guard_off : n_target_i;
  assign nf         = n_eff[2:0];

  // ---- gear ----
  logic [GainW-1:0] ki, kp;
  logic [GainW:0]   kc;
  assign ki = gear_slow_i ? ki_slow_i : ki_fast_i;
  assign kp = gear_slow_i ? kp_slow_i : kp_fast_i;
  assign kc = (GainW+1)'(ki) + (GainW+1)'(kp);

  // ---- rounding of the static fraction: r(K) = floor((K*nf + 4)/8) ----
  logic [GainW+2:0] ri_full, rp_full;
  logic [GainW-1:0] ri, rp;
  assign ri_full = ki * nf + (GainW+3)'(4);
  assign rp_full = kp * nf + (GainW+3)'(4);
  assign ri      = GainW'(ri_full >> 3);
  assign rp      = GainW'(rp_full >> 3);

  // ---- registered state and the bases (whole-cycle paths) ----
  logic [PhiW-1:0]  phi_prev_q;
  logic             phi_valid_q;
  logic [CodeW-1:0] integ_q;
  logic [EHiW-1:0]  e_base;
  logic signed [SumW-1:0] base_i, base_c;
  assign e_base = EHiW'(n_eff[NW-1:3]) + EHiW'(phi_prev_q);
  assign base_i = SumW'(integ_q) + SumW'(ri);
  assign base_c = SumW'(integ_q) + SumW'(ri) + SumW'(rp);

  // ---- half-cycle path: e_hi, two multiply-adds, clamps ----
  logic                   wrap;
  logic [EHiW-1:0]        e_hi_u;
  logic signed [EHiW-1:0] e_hi;
  logic signed [SumW-1:0] integ_sum, code_sum;
  logic [CodeW-1:0]       integ_new, code_new;
  logic                   integ_lo, integ_hi, code_lo, code_hi;

  assign wrap      = phi_i < phi_prev_q;
  assign e_hi_u    = e_base - EHiW'(phi_i) - {wrap, PhiW'(0)};
  assign e_hi      = $signed(e_hi_u);
  assign integ_sum = base_i + e_hi * $signed({1'b0, ki});
  assign code_sum  = base_c + e_hi * $signed({1'b0, kc});

  assign integ_lo  = integ_sum < 0;
  assign integ_hi  = integ_sum > CodeMax;
  assign code_lo   = code_sum < 0;
  assign code_hi   = code_sum > CodeMax;
  assign integ_new = integ_lo ? '0 : integ_hi ? '1 : CodeW'(integ_sum);
  assign code_new  = code_lo  ? '0 : code_hi  ? '1 : CodeW'(code_sum);

  // ---- control and registers ----
  logic update;
  assign update = run_i && phi_valid_q && !preload_i;

  assign code_o = preload_i ? {preload_code_i, FracW'(0)} :
                  update    ? code_new : integ_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phi_prev_q  <= '0;
      phi_valid_q <= 1'b0;
      integ_q     <= {IntW'(512), FracW'(0)};   // 512.0, mid range
      sat_o       <= 1'b0;
    end else begin
      phi_prev_q  <= phi_i;
      phi_valid_q <= 1'b1;
      if (preload_i)   integ_q <= {preload_code_i, FracW'(0)};
      else if (update) integ_q <= integ_new;
      sat_o       <= update && (integ_lo || integ_hi || code_lo || code_hi);
    end
  end

endmodule
