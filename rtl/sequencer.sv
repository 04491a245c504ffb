// Start-up sequencer
module sequencer #(
  parameter logic [7:0] SpanNominal = 8'd74
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [1:0]  mode_i,
  input  logic        target_ready_i,
  input  logic        target_moved_i,  // N_eff changed
  input  logic        target_small_i,  // by less than 1/2
  input  logic [4:0]  manual_band_i,
  input  logic [9:0]  manual_fine_i,
  input  logic [13:0] sum_i,           // sum of dPhi since the last first_o, with this cycle's
  input  logic        slow_i,          // e >= 0: the DCO ran at or below 8 N_eff eighths
  input  logic        dphi_valid_i,
  input  logic        lock_i,
  input  logic [9:0]  fine_i,          // fine code in the code register
  input  logic        gain_write_i,
  output logic [3:0]  state_o,
  output logic [4:0]  band_o,          // band in the code register
  output logic [4:0]  band_next_o,
  output logic [9:0]  fine_next_o,     // next fine code while the loop is open
  output logic        loop_next_o,     // next fine code comes from the loop filter
  output logic [9:0]  center_o,        // integrator value while the loop is open
  output logic        run_o,
  output logic        update_o,
  output logic        restart_o,
  output logic        slow_gear_o,
  output logic        clamp_on_o,
  output logic        clamp_load_o,
  output logic        quad_en_o,
  output logic [3:0]  retries_o,
  output logic        cal_fail_o,
  output logic        gain_valid_o,
  output logic        scale_o,
  output logic        rescale_o,
  output logic [7:0]  span_o,
  output logic        first_o          // start a new sum of dPhi
);

  localparam logic [2:0] Settle = 3'd0, Hold = 3'd1, Search = 3'd2, CalLow = 3'd3,
                         CalHigh = 3'd4, Acquire = 3'd5, Locked = 3'd6, Manual = 3'd7;
  localparam logic [7:0] SpanMin = SpanNominal >> 1;
  localparam logic [8:0] SpanMax = {SpanNominal, 1'b0};
  localparam logic [9:0] FineMid = 10'd512, CalStep = 10'd128;
  localparam logic [3:0] MaxRetries = 4'd15;
  localparam logic [6:0] AcquireLast = 7'd127;

  logic [2:0]  state_q, state_d;
  logic [7:0]  count_q, count_d;
  logic        count_clear, count_hold;
  logic [11:0] half_new_q, half_new_d, half_old_q, half_old_d;
  logic [1:0]  flush_q, flush_d;
  logic [3:0]  retries_q, retries_d, zone_q, zone_d;
  logic [4:0]  band_q, band_d, mask_q, mask_d;
  logic [7:0]  span_q, span_d;
  logic        attempt_q, attempt_d, from_manual_q, from_manual_d;
  logic        cal_fail_q, cal_fail_d, gain_valid_q, gain_valid_d;
  logic        quad_en_q, quad_en_d, scale_q, scale_d;
  logic        rescale, restart, update_q, slow_gear_q;

  logic manual, looping;
  logic [9:0] center;
  assign manual  = mode_i == 2'd0 || mode_i == 2'd3;
  assign looping = state_q == Acquire || state_q == Locked;
  assign center  = from_manual_q ? manual_fine_i : FineMid;

  // Half sum of 8 cycles, and its change from the one held
  logic [11:0]        half_sum;
  logic signed [12:0] change;
  logic [12:0]        change_size;
  logic [5:0]         drift_limit;
  logic               agree, span_ok;
  assign half_sum    = sum_i[11:0];
  assign change      = $signed({1'b0, half_sum}) - $signed({1'b0, half_old_q});
  assign change_size = change[12] ? ~change : change;

  // Settle: the 16-cycle counts of two windows 8 cycles apart differ by 0.244 % at most
  assign drift_limit = 6'(half_old_q >> 8) + 6'(half_old_q >> 10);
  assign agree = change[12] ? change_size < 13'(drift_limit) : change_size <= 13'(drift_limit);

  // Calibration: count change for 256 fine codes over 8 cycles, within 0.5 to 2 nominal
  assign span_ok = !change[12] && change >= 13'(SpanMin) && change <= 13'(SpanMax);

  // Search: the sign of e tells a DCO above 8 N_eff eighths in one reference cycle
  logic too_fast;
  assign too_fast = !slow_i;

  // Watchdog: fine code within 1/16 of an end for 16 cycles, or no lock in 128 cycles
  logic in_zone, zone_fire, time_fire, retry;
  assign in_zone   = fine_i[9:6] == 4'd0 || fine_i[9:6] == 4'd15;
  assign zone_fire = looping && in_zone && zone_q == 4'd15;
  assign time_fire = state_q == Acquire && flush_q == '0 && !lock_i && count_q[6:0] == AcquireLast;
  assign retry     = (zone_fire || time_fire) && retries_q != MaxRetries;

  always_comb begin
    state_d       = state_q;
    count_clear   = 1'b0;
    count_hold    = 1'b0;
    half_new_d    = half_new_q;
    half_old_d    = half_old_q;
    flush_d       = flush_q;
    retries_d     = retries_q;
    zone_d        = !(looping && in_zone) ? '0 : (zone_q == 4'd15) ? zone_q : zone_q + 1'b1;
    band_d        = band_q;
    mask_d        = mask_q;
    span_d        = span_q;
    attempt_d     = attempt_q;
    from_manual_d = from_manual_q;
    cal_fail_d    = cal_fail_q;
    gain_valid_d  = gain_valid_q || gain_write_i;
    quad_en_d     = quad_en_q;
    scale_d       = scale_q;
    rescale       = 1'b0;
    restart       = 1'b0;

    if (manual) begin
      // Manual: code from MANUAL, outputs running
      count_clear   = 1'b1;
      state_d       = Manual;
      band_d        = manual_band_i;
      from_manual_d = 1'b1;
      quad_en_d     = 1'b1;
    end else begin
      case (state_q)
        Settle: begin
          // Compare from the third half on; after 31 halves go on regardless
          count_hold = !dphi_valid_i;
          if (dphi_valid_i) begin
            count_hold = count_q == 8'd255;
            if (count_q[2:0] == 3'd7) begin
              half_old_d = half_new_q;
              half_new_d = half_sum;
              if (target_ready_i && count_q[7:4] != '0 && (agree || count_q == 8'd255))
                state_d = Hold;
            end
          end
        end

        Hold: begin
          count_clear = 1'b1;
          attempt_d   = 1'b0;
          if (!from_manual_q) begin
            state_d = Search;
            band_d  = 5'b10000;
            mask_d  = 5'b10000;
          end else if (center >= CalStep && center <= 10'd1023 - CalStep) begin
            state_d = CalLow;
          end else begin
            // A centre too near an end fails at once: a second try meets the same end
            state_d    = Acquire;
            flush_d    = 2'd2;
            cal_fail_d = 1'b1;
            scale_d    = 1'b0;
            span_d     = SpanNominal;
            rescale    = 1'b1;
          end
        end

        Search: begin
          // A trial band shows in dPhi three edges after it is set
          if (count_q[1:0] == 2'd2) begin
            count_clear = 1'b1;
            if (too_fast) band_d = band_q & ~mask_q;
            if (mask_q[0]) begin
              state_d = CalLow;
            end else begin
              mask_d = mask_q >> 1;
              band_d = band_d | (mask_q >> 1);
            end
          end
        end

        CalLow, CalHigh: begin
          // Two edges to reach dPhi, then eight cycles summed
          if (count_q == 8'd9) begin
            count_clear = 1'b1;
            if (state_q == CalLow) begin
              state_d    = CalHigh;
              half_old_d = half_sum;
            end else if (span_ok || attempt_q) begin
              state_d       = Acquire;
              flush_d       = 2'd2;
              cal_fail_d    = !span_ok;
              gain_valid_d  = gain_valid_q || span_ok;
              scale_d       = span_ok;
              span_d        = span_ok ? change[7:0] : SpanNominal;
              rescale       = 1'b1;
            end else begin
              state_d   = CalLow;
              attempt_d = 1'b1;
            end
          end
        end

        Acquire, Locked: begin
          if (state_q == Acquire) begin
            if (flush_q != '0) flush_d = flush_q - 1'b1;
            count_hold = flush_q != '0;
          end

          if (target_moved_i) begin
            if (target_small_i) begin
              // Slew in the 1 MHz gear with the outputs running
              state_d     = Acquire;
              count_clear = 1'b1;
              restart     = 1'b1;
            end else begin
              state_d       = Hold;
              quad_en_d     = 1'b0;
              from_manual_d = 1'b0;
            end
          end else if (retry) begin
            state_d       = Hold;
            quad_en_d     = 1'b0;
            from_manual_d = 1'b0;
            retries_d     = retries_q + 1'b1;
          end else if (state_q == Acquire && lock_i) begin
            state_d   = Locked;
            quad_en_d = 1'b1;
          end
        end

        default: begin
          // Leaving manual: calibrate around the manual code unless the gains are valid
          count_clear = 1'b1;
          if (gain_valid_q) begin
            state_d = Acquire;
            flush_d = '0;
          end else begin
            state_d   = Hold;
            quad_en_d = 1'b0;
          end
        end
      endcase
    end
  end

  assign count_d = count_clear ? '0 : count_hold ? count_q : count_q + 1'b1;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= Settle;
      count_q       <= '0;
      flush_q       <= '0;
      retries_q     <= '0;
      zone_q        <= '0;
      band_q        <= 5'b10000;
      mask_q        <= 5'b10000;
      span_q        <= SpanNominal;
      attempt_q     <= 1'b0;
      from_manual_q <= 1'b0;
      cal_fail_q    <= 1'b0;
      gain_valid_q  <= 1'b0;
      quad_en_q     <= 1'b0;
      scale_q       <= 1'b0;
    end else begin
      state_q       <= state_d;
      count_q       <= count_d;
      flush_q       <= flush_d;
      retries_q     <= retries_d;
      zone_q        <= zone_d;
      band_q        <= band_d;
      mask_q        <= mask_d;
      span_q        <= span_d;
      attempt_q     <= attempt_d;
      from_manual_q <= from_manual_d;
      cal_fail_q    <= cal_fail_d;
      gain_valid_q  <= gain_valid_d;
      quad_en_q     <= quad_en_d;
      scale_q       <= scale_d;
    end
  end

  // Loop controls come straight from flops, ahead of the loop filter's long path
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      update_q    <= 1'b0;
      slow_gear_q <= 1'b0;
    end else begin
      update_q    <= (state_d == Acquire || state_d == Locked) && flush_d == '0;
      slow_gear_q <= state_d == Locked && mode_i == 2'd1;
    end
  end

  // Held half sums need no reset: each is written before it is compared
  always_ff @(posedge clk_i) begin
    half_new_q <= half_new_d;
    half_old_q <= half_old_d;
  end

  // Next code while the loop is open
  always_comb begin
    case (state_d)
      Search:  fine_next_o = FineMid;
      CalLow:  fine_next_o = center - CalStep;
      CalHigh: fine_next_o = center + CalStep;
      Manual:  fine_next_o = manual_fine_i;
      default: fine_next_o = fine_i;
    endcase
  end

  // Sums start at each half in settle and two edges into each calibration step
  assign first_o      = (state_q == Settle) ? count_q[2:0] == 3'd0 : count_q == 8'd2;
  assign state_o      = {1'b0, state_q};
  assign band_o       = band_q;
  assign band_next_o  = band_d;
  assign loop_next_o  = state_d == Acquire || state_d == Locked;
  assign center_o     = state_q == Manual ? manual_fine_i : center;
  assign run_o        = looping;
  assign update_o     = update_q;
  assign restart_o    = restart;
  assign slow_gear_o  = slow_gear_q;
  assign clamp_on_o   = state_q == Locked;
  assign clamp_load_o = state_d == Locked && state_q != Locked;
  assign quad_en_o    = quad_en_q;
  assign retries_o    = retries_q;
  assign cal_fail_o   = cal_fail_q;
  assign gain_valid_o = gain_valid_q;
  assign scale_o      = scale_q;
  assign rescale_o    = rescale;
  assign span_o       = span_q;

endmodule
