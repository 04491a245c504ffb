// Lock and loss-of-lock detection
module lock_detect (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        judge_i,            // windows run while high; lock clears while low
  input  logic        restart_i,          // start a new window and clear lock
  input  logic        first_i,            // while not judging: start a plain sum of dPhi
  input  logic [8:0]  dphi_i,
  input  logic [10:0] n_eff_i,
  input  logic [4:0]  lock_threshold_i,   // eighths over a window
  input  logic [6:0]  lol_threshold_i,
  output logic        lock_o,
  output logic        lol_o,
  output logic        window_o,           // last cycle of a judged window
  output logic [13:0] sum_o               // the sum with this cycle's dPhi
);

  localparam logic [4:0] LockFloor   = 5'd2;
  localparam logic [2:0] LossWindows = 3'd7;   // eighth bad window in a row

  // Phase over the window against 128 N_eff, both in eighths: a judged sum
  // starts at -2 N_q. While not judging, the sequencer uses the same sum.
  logic [3:0]  count_q;
  logic [13:0] sum_q, base, deviation, magnitude;
  logic        first, negative, window_end, good, bad;
  logic [4:0]  lock_threshold;
  assign first      = judge_i ? count_q == 4'd0 : first_i;
  assign base       = !first ? sum_q : judge_i ? ~{2'b00, n_eff_i, 1'b0} : '0;
  assign deviation  = base + 14'(dphi_i) + 14'(first && judge_i);
  assign sum_o      = deviation;
  assign negative   = deviation[13];
  assign magnitude  = negative ? ~deviation : deviation;   // |deviation| - 1 when negative
  assign window_end = judge_i && !restart_i && count_q == 4'd15;
  assign lock_threshold = lock_threshold_i > LockFloor ? lock_threshold_i : LockFloor;
  assign good = negative ? magnitude < 14'(lock_threshold) : magnitude <= 14'(lock_threshold);
  assign bad  = negative ? magnitude >= 14'(lol_threshold_i) : magnitude > 14'(lol_threshold_i);
  assign window_o = window_end;

  // The sum needs no reset: the first cycle of a window starts from the base
  always_ff @(posedge clk_i) sum_q <= deviation;

  // Lock after two good windows in a row, loss after eight bad ones in a row
  logic       good_q;
  logic [2:0] bad_count_q;
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q     <= '0;
      good_q      <= 1'b0;
      bad_count_q <= '0;
      lock_o      <= 1'b0;
      lol_o       <= 1'b0;
    end else if (!judge_i || restart_i) begin
      count_q     <= '0;
      good_q      <= 1'b0;
      bad_count_q <= '0;
      lock_o      <= 1'b0;
    end else begin
      count_q <= count_q + 1'b1;
      if (window_end) begin
        good_q      <= good;
        bad_count_q <= (bad && lock_o) ? bad_count_q + 1'b1 : '0;
        if (good && good_q) begin
          lock_o <= 1'b1;
          lol_o  <= 1'b0;
        end else if (bad && lock_o && bad_count_q == LossWindows) begin
          lock_o <= 1'b0;
          lol_o  <= 1'b1;
        end
      end
    end
  end

endmodule
