// Serial arithmetic for the slow loop parameters
module serial_math #(
  parameter logic [7:0] SpanNominal = 8'd74,     // 2048 K_nom, K_nom = 0.036 eighth per LSB
  parameter logic [6:0] KiFast      = 7'h3C,     // 3.0 LSB per eighth at K_nom: g = 0.108
  parameter logic [6:0] KiSlow      = 7'h0D      // 0.406 LSB per eighth at K_nom: g = 0.0146
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        config_i,          // CTRL, TARGET or GUARD written: redo the target part
  input  logic        rescale_i,         // calibration done: redo everything
  input  logic        scale_i,           // the span is measured: scale the nominal Ki by it
  input  logic [7:0]  span_i,            // count change over 8 cycles for 256 fine codes
  input  logic [10:0] target_i,
  input  logic [3:0]  guard_i,
  input  logic        fallback_i,
  input  logic [5:0]  lock_trim_i,
  input  logic [5:0]  lol_trim_i,
  input  logic        write_fast_i,      // a GAIN register was written
  input  logic        write_slow_i,
  input  logic [6:0]  write_ki_i,
  output logic [10:0] n_eff_o,           // N_eff, 5.6
  output logic        target_ready_o,    // n_eff_o follows the registers
  output logic        target_moved_o,    // n_eff_o changed at the last edge
  output logic        target_small_o,    // and by less than 1/2
  output logic [6:0]  ki_fast_o,         // Ki in use
  output logic [6:0]  ki_slow_o,
  output logic [4:0]  lock_threshold_o,  // eighths over 16 cycles
  output logic [6:0]  lol_threshold_o,
  output logic [9:0]  headroom_o         // clamp headroom H, fine codes
);

  localparam logic [3:0] OpRatio = 4'd0, OpGainFast = 4'd1, OpGainSlow = 4'd2,
                         OpTarget = 4'd3, OpHeadroom = 4'd4, OpLock = 4'd5,
                         OpLoss = 4'd6, OpCodes = 4'd7, OpIdle = 4'd8;
  localparam logic [12:0] RatioDividend = 13'(64 * SpanNominal);
  localparam logic [6:0]  FractionBase  = 7'd41;

  logic [3:0]  op_q, step_q;
  logic [19:0] acc_q;
  logic [18:0] quotient_q;
  logic        stale_q, pending_q;

  // Operation table: kind, multiplier bits (MSB first), multiplicand. Products
  // take 8 steps and quotients 16, dividends and fields padded with zeros.
  // N_eff = N_t (128 - gb) / 128. H N_eff in 1/1024 cycle = N_t f / 128, with f
  // 15 gb in fallback (15/16 of the guardband, so a gain measured 3 % high cannot
  // carry the clock above N_target), never below 2 (0.1 %), and 10 in adaptive (0.49 %).
  logic        divide;
  logic [7:0]  field;
  logic [10:0] multiplicand;
  logic [7:0]  guard_factor, headroom_factor;
  logic [6:0]  lock_fraction, lol_fraction;
  assign guard_factor    = fallback_i ? 8'd128 - 8'(guard_i) : 8'd128;
  assign headroom_factor = !fallback_i ? 8'd10 :
                           (guard_i == '0) ? 8'd2 : {guard_i, 4'b0000} - 8'(guard_i);
  assign lock_fraction   = FractionBase + {lock_trim_i[5], lock_trim_i};
  assign lol_fraction    = FractionBase + {lol_trim_i[5], lol_trim_i};

  always_comb begin
    divide       = 1'b0;
    field        = guard_factor;
    multiplicand = target_i;
    case (op_q)
      OpRatio:    divide = 1'b1;
      OpGainFast: begin field = {4'b0, KiFast[3:0]}; multiplicand = 11'(quotient_q[7:0]); end
      OpGainSlow: begin field = {4'b0, KiSlow[3:0]}; multiplicand = 11'(quotient_q[7:0]); end
      OpHeadroom: field = headroom_factor;
      OpLock:     begin field = {1'b0, lock_fraction}; multiplicand = n_eff_o; end
      OpLoss:     begin field = {1'b0, lol_fraction}; multiplicand = n_eff_o; end
      OpCodes:    divide = 1'b1;
      default: ;
    endcase
  end

  // One adder: shift and add for products; for quotients, shift and subtract
  // while the remainder is positive and add back while it is negative
  // (non-restoring), so the remainder never needs a second path
  logic [19:0] shifted, addend, sum;
  logic        subtract, fits;
  assign shifted  = {acc_q[18:0], divide & quotient_q[18]};
  assign subtract = divide && !acc_q[19];
  assign addend   = subtract ? ~{12'd0, span_i} :
                    divide ? {12'd0, span_i} :
                    field[3'd7 - step_q[2:0]] ? {9'd0, multiplicand} : '0;
  assign sum      = shifted + addend + 20'(subtract);
  assign fits     = divide & !sum[19];

  // Ki times the span ratio, back to a 4-bit mantissa, rounded
  function automatic logic [6:0] rescaled(input logic [6:0] nominal, input logic [10:0] product);
    logic [4:0] half;
    if (product >= 11'd992) begin
      if (nominal[6:4] == 3'd7) return 7'h7F;
      half = 5'(product >> 6);
      return {nominal[6:4] + 3'd1, 4'((half + 5'd1) >> 1)};
    end else if (product < 11'd480 && nominal[6:4] != 3'd0) begin
      half = 5'(product >> 4);
      return {nominal[6:4] - 3'd1, 4'((half + 5'd1) >> 1)};
    end
    half = 5'(product >> 5);
    return {nominal[6:4], 4'((half + 5'd1) >> 1)};
  endfunction

  logic        last, restart;
  logic [6:0]  ki_nominal, ki_scaled;
  logic [10:0] sum_high;
  logic [11:0] n_move;
  logic        n_small;
  assign last       = step_q[2:0] == 3'd7 && (!divide || step_q[3]);
  // A new span restarts the ratio at once unless the target part is running,
  // which then finishes first so that a stream of calibrations cannot starve it
  logic target_part;
  assign target_part = op_q >= OpTarget && op_q != OpIdle;
  assign restart     = (rescale_i && !target_part) || (pending_q && op_q == OpIdle) ||
                       (config_i && op_q >= OpTarget);
  assign ki_nominal = (op_q == OpGainFast) ? KiFast : KiSlow;
  assign ki_scaled  = scale_i ? rescaled(ki_nominal, sum[10:0]) : ki_nominal;
  assign sum_high   = sum[17:7];
  assign n_move     = {1'b0, sum_high} - {1'b0, n_eff_o};
  assign n_small    = (n_move[11:5] == '0) || (n_move[11:5] == '1 && n_move[4:0] != '0);

  // Working registers need no reset: every operation starts by loading them.
  // The ratio's dividend and the headroom's sit in bits 18 to 3 of the quotient.
  // The ratio stays in the low quotient bits through the two gain products, and
  // the headroom waits in the high bits through the two threshold products.
  always_ff @(posedge clk_i) begin
    if (restart) begin
      acc_q      <= '0;
      quotient_q <= {3'b000, RatioDividend, 3'd0};
    end else if (last) begin
      acc_q <= '0;
      if (op_q == OpHeadroom) quotient_q <= {1'b0, sum_high, 7'd0};
      else if (divide)        quotient_q <= {quotient_q[17:0], fits};
    end else begin
      acc_q <= sum;
      if (divide) quotient_q <= {quotient_q[17:0], fits};
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      op_q             <= OpIdle;
      step_q           <= '0;
      stale_q          <= 1'b0;
      pending_q        <= 1'b0;
      target_moved_o   <= 1'b0;
      target_small_o   <= 1'b0;
      n_eff_o          <= 11'd1024;
      ki_fast_o        <= KiFast;
      ki_slow_o        <= KiSlow;
      lock_threshold_o <= 5'd5;
      lol_threshold_o  <= 7'd20;
      headroom_o       <= 10'd17;
    end else begin
      target_moved_o <= 1'b0;
      if (restart) begin
        // Restart: the ratio first after a calibration, the target part after a write
        op_q   <= (rescale_i || pending_q) && !(config_i && target_part) ? OpRatio : OpTarget;
        step_q <= '0;
      end else if (op_q != OpIdle) begin
        step_q <= last ? '0 : step_q + 1'b1;
        if (last) begin
          op_q <= op_q + 1'b1;
          case (op_q)
            OpGainFast: ki_fast_o <= ki_scaled;
            OpGainSlow: ki_slow_o <= ki_scaled;
            OpTarget: begin
              n_eff_o        <= sum_high;
              target_moved_o <= sum_high != n_eff_o;
              target_small_o <= n_small;
            end
            OpLock:     lock_threshold_o <= 5'(sum >> 13);
            OpLoss:     lol_threshold_o  <= 7'(sum >> 11);
            OpCodes:    headroom_o <= (quotient_q[14:9] != '0) ? '1 : {quotient_q[8:0], fits};
            default: ;
          endcase
        end
      end

      if (rescale_i && target_part)         pending_q <= 1'b1;
      else if (restart && op_q == OpIdle)   pending_q <= 1'b0;
      if (config_i)                      stale_q <= 1'b1;
      else if (op_q == OpTarget && last) stale_q <= 1'b0;

      if (write_fast_i) ki_fast_o <= write_ki_i;
      if (write_slow_i) ki_slow_o <= write_ki_i;
    end
  end

  assign target_ready_o = !stale_q;

endmodule
