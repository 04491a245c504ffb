// cosim_top: bench wrapper that runs troughtrack_logic inside ngspice's
// d_cosim (Icarus, simulation="ivlng"). Bench code, not product RTL.
//
// d_cosim maps its node lists onto one input and one output vector, first node
// to the most significant bit, so the deck lists nodes in the order below.
//   din  = {RST_N, por_n, ref_clk, tdc_q[19:0]}                    23 bits
//   dout = {loop_done, loop_on, sat, quad_en, band[4:0], fine[9:0]} 19 bits
//
// Sequence (architecture.md, "Closed-loop run"): rst_n = por_n & RST_N; manual
// mode at LOOP_BAND / LOOP_FINE with the outputs running; at reference edge
// LOOP_START (counted from t = 0), once reset has been released for
// LOOP_MANUAL_MIN edges, fallback mode with gb = 0 in the 1 MHz gear
// (seq_gear_slow = 0). loop_on rises on that edge: the script finds the switch
// by it. loop_done rises on the falling edge after the LOOP_CYCLES-th edge
// from the switch, half a reference cycle after the run's last edge: the deck
// stops there. Settings come from -D defines that bench/loop.py (or
// bench/behav.py) passes to iverilog per run; a missing one stops the compile.
//
// Each reference edge appends "time_ps loop_on mode band fine sat" (the code
// held over the cycle that edge closes) to loop_codes.txt
// in the run folder, so the script can average the fine code it simulated.
`timescale 1ps/1ps
module cosim_top (
  input  logic [22:0] din,
  output logic [18:0] dout
);
  localparam logic [1:0] ModeManual = 2'd0, ModeFallback = 2'd2;

  logic        ref_clk, rst_n;
  logic [19:0] tdc_q;
  assign ref_clk = din[20];
  assign rst_n   = din[22] & din[21];
  assign tdc_q   = din[19:0];

  logic [1:0]  cfg_mode;
  logic        loop_on, loop_done;
  logic [4:0]  band;
  logic [9:0]  fine;
  logic        quad_en, sat, target_clamped;

  troughtrack_logic u_logic (
    .ref_clk       (ref_clk),
    .rst_n         (rst_n),
    .tdc_q         (tdc_q),
    .cfg_mode      (cfg_mode),
    .cfg_target    (11'(`LOOP_TARGET)),
    .cfg_guard     (4'd0),
    .cfg_band      (5'(`LOOP_BAND)),
    .cfg_fine      (10'(`LOOP_FINE)),
    .cfg_ki_fast   (12'(`LOOP_KI)),
    .cfg_kp_fast   (12'(`LOOP_KP)),
    .cfg_ki_slow   (12'(`LOOP_KI_SLOW)),
    .cfg_kp_slow   (12'(`LOOP_KP_SLOW)),
    .seq_gear_slow (1'b0),
    .band          (band),
    .fine          (fine),
    .quad_en       (quad_en),
    .sat           (sat),
    .target_clamped(target_clamped)
  );

  // Reference edges from t = 0, and edges since reset release.
  int unsigned edges, edges_released, edges_loop;
  integer codes;
  initial begin
    edges = 0; edges_released = 0; edges_loop = 0;
    cfg_mode = ModeManual; loop_on = 1'b0; loop_done = 1'b0;
    codes = $fopen("loop_codes.txt", "w");
  end

  always @(posedge ref_clk) begin
    edges = edges + 1;
    edges_released = rst_n ? edges_released + 1 : 0;
    if (loop_on) edges_loop = edges_loop + 1;
    if (!loop_on && edges >= `LOOP_START && edges_released >= `LOOP_MANUAL_MIN) begin
      cfg_mode <= ModeFallback;
      loop_on  <= 1'b1;
    end
    $fdisplay(codes, "%0t %0d %0d %0d %0d %0d", $time, loop_on, cfg_mode, band, fine, sat);
    $fflush(codes);
  end

  always @(negedge ref_clk)
    if (edges_loop >= `LOOP_CYCLES) loop_done <= 1'b1;

  assign dout = {loop_done, loop_on, sat, quad_en, band, fine};
endmodule
