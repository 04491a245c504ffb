// Register block
module registers (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        we_i,
  input  logic [2:0]  addr_i,
  input  logic [15:0] wdata_i,
  output logic [15:0] rdata_o,
  output logic [1:0]  mode_o,
  output logic [5:0]  lock_trim_o,
  output logic [5:0]  lol_trim_o,
  output logic [10:0] target_o,
  output logic [3:0]  guard_o,
  output logic [4:0]  manual_band_o,
  output logic [9:0]  manual_fine_o,
  output logic [6:0]  kp_fast_o,        // {shift, mantissa}
  output logic [6:0]  kp_slow_o,
  output logic        write_fast_o,
  output logic        write_slow_o,
  output logic [6:0]  write_ki_o,
  output logic        config_o,         // CTRL, TARGET or GUARD written
  output logic        target_clamped_o,
  input  logic [6:0]  ki_fast_i,        // Ki in use
  input  logic [6:0]  ki_slow_i,
  input  logic [15:0] status_i,
  input  logic [14:0] code_i
);

  localparam logic [2:0] AddrCtrl = 3'd0, AddrTarget = 3'd1, AddrGuard = 3'd2,
                         AddrManual = 3'd3, AddrGainFast = 3'd4, AddrGainSlow = 3'd5,
                         AddrStatus = 3'd6, AddrCode = 3'd7;

  logic [10:0] target_written;
  logic        target_out_of_range;
  target_clamp u_clamp (
    .value_i   (wdata_i),
    .target_o  (target_written),
    .clamped_o (target_out_of_range)
  );

  // Gain fields: Ki in [6:0], Kp in [14:8]; Ki itself is kept where calibration sets it
  assign write_fast_o = we_i && addr_i == AddrGainFast;
  assign write_slow_o = we_i && addr_i == AddrGainSlow;
  assign write_ki_o   = wdata_i[6:0];
  assign config_o     = we_i && (addr_i == AddrCtrl || addr_i == AddrTarget || addr_i == AddrGuard);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      mode_o           <= 2'd1;
      lock_trim_o      <= '0;
      lol_trim_o       <= '0;
      target_o         <= 11'(1024);
      target_clamped_o <= 1'b0;
      guard_o          <= '0;
      manual_band_o    <= 5'd16;
      manual_fine_o    <= 10'd512;
      kp_fast_o        <= '0;
      kp_slow_o        <= '0;
    end else if (we_i) begin
      case (addr_i)
        AddrCtrl: begin
          mode_o      <= wdata_i[1:0];
          lock_trim_o <= wdata_i[7:2];
          lol_trim_o  <= wdata_i[13:8];
        end
        AddrTarget: begin
          target_o         <= target_written;
          target_clamped_o <= target_out_of_range;
        end
        AddrGuard:    guard_o <= wdata_i[3:0];
        AddrManual:   {manual_band_o, manual_fine_o} <= wdata_i[14:0];
        AddrGainFast: kp_fast_o <= wdata_i[14:8];
        AddrGainSlow: kp_slow_o <= wdata_i[14:8];
        default: ;
      endcase
    end
  end

  // Read back
  always_comb begin
    case (addr_i)
      AddrCtrl:     rdata_o = {2'b00, lol_trim_o, lock_trim_o, mode_o};
      AddrTarget:   rdata_o = {5'd0, target_o};
      AddrGuard:    rdata_o = {12'd0, guard_o};
      AddrManual:   rdata_o = {1'b0, manual_band_o, manual_fine_o};
      AddrGainFast: rdata_o = {1'b0, kp_fast_o, 1'b0, ki_fast_i};
      AddrGainSlow: rdata_o = {1'b0, kp_slow_o, 1'b0, ki_slow_i};
      AddrStatus:   rdata_o = status_i;
      default:      rdata_o = {1'b0, code_i};
    endcase
  end

endmodule
