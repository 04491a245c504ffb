// troughtrack reference-rate logic
module troughtrack_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [19:0] tdc_q,
  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [4:0]  band_d,
  output logic [9:0]  fine_d,
  output logic        quad_en,
  output logic        lock,
  output logic        lol
);

  localparam logic [7:0]  SpanNominal = 8'd74;     // 2048 K_nom, K_nom = 0.036 eighth per LSB
  localparam logic [6:0]  KiFast      = 7'h3C;     // 3.0 LSB per eighth: g = 0.108 at K_nom
  localparam logic [6:0]  KiSlow      = 7'h0D;     // 0.406 LSB per eighth: g = 0.0146 at K_nom

  logic rst_ni;
  rst_sync u_rst (
    .clk_i  (ref_clk),
    .rst_ni (rst_n),
    .rst_no (rst_ni)
  );

  // Registers
  logic [1:0]  mode;
  logic [5:0]  lock_trim, lol_trim;
  logic [10:0] target;
  logic [3:0]  guard;
  logic [4:0]  manual_band;
  logic [9:0]  manual_fine;
  logic [6:0]  kp_fast, kp_slow, write_ki, ki_fast, ki_slow;
  logic        write_fast, write_slow, config_write, target_clamped;
  logic [15:0] status;
  logic [4:0]  band;
  logic [9:0]  fine_q;

  registers u_registers (
    .clk_i            (ref_clk),
    .rst_ni           (rst_ni),
    .we_i             (reg_we),
    .addr_i           (reg_addr),
    .wdata_i          (reg_wdata),
    .rdata_o          (reg_rdata),
    .mode_o           (mode),
    .lock_trim_o      (lock_trim),
    .lol_trim_o       (lol_trim),
    .target_o         (target),
    .guard_o          (guard),
    .manual_band_o    (manual_band),
    .manual_fine_o    (manual_fine),
    .kp_fast_o        (kp_fast),
    .kp_slow_o        (kp_slow),
    .write_fast_o     (write_fast),
    .write_slow_o     (write_slow),
    .write_ki_o       (write_ki),
    .config_o         (config_write),
    .target_clamped_o (target_clamped),
    .ki_fast_i        (ki_fast),
    .ki_slow_i        (ki_slow),
    .status_i         (status),
    .code_i           ({band, fine_q})
  );

  // Effective target, calibrated gains, thresholds and clamp headroom
  logic [10:0] n_eff;
  logic [9:0]  headroom_codes;
  logic [7:0]  span;
  logic [4:0]  lock_threshold;
  logic [6:0]  lol_threshold;
  logic        target_ready, target_moved, target_small, scale, rescale;
  serial_math #(
    .SpanNominal (SpanNominal),
    .KiFast      (KiFast),
    .KiSlow      (KiSlow)
  ) u_math (
    .clk_i            (ref_clk),
    .rst_ni           (rst_ni),
    .config_i         (config_write),
    .rescale_i        (rescale),
    .scale_i          (scale),
    .span_i           (span),
    .target_i         (target),
    .guard_i          (guard),
    .fallback_i       (mode == 2'd2),
    .lock_trim_i      (lock_trim),
    .lol_trim_i       (lol_trim),
    .write_fast_i     (write_fast),
    .write_slow_i     (write_slow),
    .write_ki_i       (write_ki),
    .n_eff_o          (n_eff),
    .target_ready_o   (target_ready),
    .target_moved_o   (target_moved),
    .target_small_o   (target_small),
    .ki_fast_o        (ki_fast),
    .ki_slow_o        (ki_slow),
    .lock_threshold_o (lock_threshold),
    .lol_threshold_o  (lol_threshold),
    .headroom_o       (headroom_codes)
  );

  // Phase measurement
  logic [8:0]  dphi;
  logic [6:0]  error;
  logic        dphi_valid;
  phase_meter u_meter (
    .clk_i     (ref_clk),
    .rst_ni    (rst_ni),
    .tdc_q_i   (tdc_q),
    .n_eff_i   (n_eff),
    .dphi_o    (dphi),
    .error_o   (error),
    .valid_o   (dphi_valid)
  );

  // Sequencer
  logic [3:0]  state, retries;
  logic [4:0]  band_next;
  logic [9:0]  fine_next, center;
  logic [9:0]  integ;
  logic        loop_next, run, update, restart, slow_gear, clamp_on, clamp_load;
  logic        cal_fail, gain_valid, lock_flag, sum_first;
  logic [13:0] phase_sum;

  sequencer #(.SpanNominal(SpanNominal)) u_sequencer (
    .clk_i          (ref_clk),
    .rst_ni         (rst_ni),
    .mode_i         (mode),
    .target_ready_i (target_ready),
    .target_moved_i (target_moved),
    .target_small_i (target_small),
    .manual_band_i  (manual_band),
    .manual_fine_i  (manual_fine),
    .sum_i          (phase_sum),
    .slow_i         (!error[6]),
    .dphi_valid_i   (dphi_valid),
    .lock_i         (lock_flag),
    .fine_i         (fine_q),
    .gain_write_i   (write_fast || write_slow),
    .state_o        (state),
    .band_o         (band),
    .band_next_o    (band_next),
    .fine_next_o    (fine_next),
    .loop_next_o    (loop_next),
    .center_o       (center),
    .run_o          (run),
    .update_o       (update),
    .restart_o      (restart),
    .slow_gear_o    (slow_gear),
    .clamp_on_o     (clamp_on),
    .clamp_load_o   (clamp_load),
    .quad_en_o      (quad_en),
    .retries_o      (retries),
    .cal_fail_o     (cal_fail),
    .gain_valid_o   (gain_valid),
    .scale_o        (scale),
    .rescale_o      (rescale),
    .span_o         (span),
    .first_o        (sum_first)
  );

  // Lock detection
  logic window;
  lock_detect u_lock (
    .clk_i       (ref_clk),
    .rst_ni      (rst_ni),
    .judge_i     (update),
    .restart_i   (restart),
    .first_i     (sum_first),
    .dphi_i      (dphi),
    .n_eff_i          (n_eff),
    .lock_threshold_i (lock_threshold),
    .lol_threshold_i  (lol_threshold),
    .lock_o      (lock_flag),
    .lol_o       (lol),
    .window_o    (window),
    .sum_o       (phase_sum)
  );
  assign lock = lock_flag;

  // Loop filter and clamp
  logic [9:0]  upper;
  logic [9:0]  loop_fine;
  logic        limit, sat, clamp_active;
  logic [6:0]  ki, kp;
  assign ki = slow_gear ? ki_slow : ki_fast;
  assign kp = slow_gear ? kp_slow : kp_fast;

  loop_filter u_filter (
    .clk_i     (ref_clk),
    .rst_ni    (rst_ni),
    .run_i     (run),
    .update_i  (update),
    .center_i  (center),
    .error_i   (error),
    .ki_i      (ki),
    .kp_i      (kp),
    .upper_i   (upper),
    .fine_o    (loop_fine),
    .integ_o   (integ),
    .limit_o   (limit),
    .sat_o     (sat)
  );

  upward_clamp u_clamp (
    .clk_i      (ref_clk),
    .rst_ni     (rst_ni),
    .on_i       (clamp_on),
    .load_i     (clamp_load),
    .window_i   (window),
    .hit_i      (limit),
    .integ_i    (integ),
    .headroom_i (headroom_codes),
    .upper_o    (upper),
    .active_o   (clamp_active)
  );

  // Next code, and its copy as the code register takes it
  assign band_d = band_next;
  assign fine_d = loop_next ? loop_fine : fine_next;

  always_ff @(posedge ref_clk or negedge rst_ni) begin
    if (!rst_ni) fine_q <= 10'd512;
    else         fine_q <= fine_d;
  end

  assign status = {state, retries, quad_en, target_clamped, gain_valid, cal_fail,
                   clamp_active, sat, lol, lock_flag};

endmodule
