// troughtrack_logic: reference-rate (40 MHz) loop logic of the adaptive fabric clock.
//
//   tdc_q --(falling edge, R8)--> phase_decode --> pi_filter --> dsm1 --> fine
//   cfg_target --> target_clamp (R1) --^                      cfg_band --> band
//
// Latency (R3, D = 2): the TDC samples at rising edge n; tdc_q is captured at
// n + 1/2; the integrator and the fine code are registered at n + 1; the DCO runs
// that code over (n + 1, n + 2] and the TDC first sees it in dPhi[n + 2].
//
// Minimal control of this issue: manual mode (cfg_mode 0 or 3) drives band/fine
// from cfg_band/cfg_fine, registered, and keeps the integrator preloaded with the
// manual code; adaptive (1) and fallback (2) run the loop from that preload
// (bumpless hand-over) in the gear seq_gear_slow selects, band held at cfg_band.
//
// Places for the next issue (none of it is here yet, and nothing stands in for it):
//   - register block (R1): drives the cfg_* inputs; target_clamped goes to STATUS;
//   - sequencer (R9): drives run/preload, the gear and quad_en, where loop_run,
//     loop_preload and quad_en_q are made below;
//   - band search: replaces cfg_band at band_q's input;
//   - gain calibration: scales the Ki inputs of u_pi;
//   - lock detection (R2): reads phi (Phi[n], eighths mod 512) beside u_pi.
module troughtrack_logic (
  input  logic        ref_clk,
  input  logic        rst_n,          // active-low reset: POR and RST_N; synchronised release inside
  input  logic [19:0] tdc_q,          // {b[5:0], a[5:0], ph[7:0]} from the TDC, valid 0.5 ns after ref_clk rises
  // configuration: driven by the register block of the next issue; plain inputs for now
  input  logic [1:0]  cfg_mode,       // 0 manual, 1 adaptive, 2 fallback (3 = manual)
  input  logic [10:0] cfg_target,     // N_target, 5.6 format
  input  logic [3:0]  cfg_guard,      // gb, in 1/128
  input  logic [4:0]  cfg_band,       // manual band
  input  logic [9:0]  cfg_fine,       // manual fine code
  input  logic [11:0] cfg_ki_fast, cfg_kp_fast, cfg_ki_slow, cfg_kp_slow,   // 4.8 format
  input  logic        seq_gear_slow,  // gear select from the sequencer of the next issue: 0 = 1 MHz gear
  output logic [4:0]  band,
  output logic [9:0]  fine,
  output logic        quad_en,        // outputs running (high in manual mode and in loop modes for now)
  output logic        sat,            // integrator or code word clamped at this edge
  output logic        target_clamped  // TARGET outside 8.0-16.0 was clamped
);

  localparam int unsigned CountW = 6;               // predivider bits (divide by 64)
  localparam int unsigned PhiW   = CountW + 3;      // Phi in eighths of a DCO cycle
  localparam int unsigned QW     = 2 * CountW + 8;  // TDC word
  localparam int unsigned FineW  = 10;
  localparam int unsigned FracW  = 8;
  localparam int unsigned BandW  = 5;
  localparam logic [BandW-1:0] BandReset = BandW'(16);  // mid band until the search exists

  // Reset: asserted at once, released on the second rising edge of ref_clk.
  logic rst_ni;
  rst_sync u_rst (
    .clk_i  (ref_clk),
    .rst_ni (rst_n),
    .rst_no (rst_ni)
  );

  // TDC word captured on the falling edge (R8): it settles about 0.5 ns after the
  // rising edge and stays 12 ns either side of this edge.
  logic [QW-1:0] q_cap;
  always_ff @(negedge ref_clk or negedge rst_ni) begin
    if (!rst_ni) q_cap <= '0;
    else         q_cap <= tdc_q;
  end

  logic [PhiW-1:0] phi;
  phase_decode #(.CountW(CountW)) u_decode (
    .q_i   (q_cap),
    .phi_o (phi)
  );

  logic [10:0] n_target;
  logic        target_clamp_now;
  target_clamp u_target (
    .target_i  (cfg_target),
    .target_o  (n_target),
    .clamped_o (target_clamp_now)
  );

  // Mode decode. Manual (0, 3) holds the integrator at the manual code.
  logic loop_run, loop_preload, fallback;
  assign loop_run     = (cfg_mode == 2'd1) || (cfg_mode == 2'd2);
  assign loop_preload = !loop_run;
  assign fallback     = (cfg_mode == 2'd2);

  logic [FineW+FracW-1:0] code;
  pi_filter #(.PhiW(PhiW), .IntW(FineW), .FracW(FracW)) u_pi (
    .clk_i          (ref_clk),
    .rst_ni         (rst_ni),
    .run_i          (loop_run),
    .preload_i      (loop_preload),
    .preload_code_i (cfg_fine),
    .phi_i          (phi),
    .n_target_i     (n_target),
    .fallback_i     (fallback),
    .guard_i        (cfg_guard),
    .gear_slow_i    (seq_gear_slow),
    .ki_fast_i      (cfg_ki_fast),
    .kp_fast_i      (cfg_kp_fast),
    .ki_slow_i      (cfg_ki_slow),
    .kp_slow_i      (cfg_kp_slow),
    .code_o         (code),
    .sat_o          (sat)
  );

  // The fine code is the dsm1 output register: in manual mode the code word is
  // {cfg_fine, 0}, which the modulator passes unchanged.
  dsm1 #(.IntW(FineW), .FracW(FracW)) u_dsm (
    .clk_i  (ref_clk),
    .rst_ni (rst_ni),
    .code_i (code),
    .fine_o (fine)
  );

  logic [BandW-1:0] band_q;
  logic             quad_en_q, target_clamped_q;
  always_ff @(posedge ref_clk or negedge rst_ni) begin
    if (!rst_ni) begin
      band_q           <= BandReset;
      quad_en_q        <= 1'b0;
      target_clamped_q <= 1'b0;
    end else begin
      band_q           <= cfg_band;
      quad_en_q        <= 1'b1;   // every mode of this issue runs the outputs
      target_clamped_q <= target_clamp_now;
    end
  end

  assign band           = band_q;
  assign quad_en        = quad_en_q;
  assign target_clamped = target_clamped_q;

endmodule
