// Upward clamp of the integrator
module upward_clamp (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        on_i,          // locked state
  input  logic        load_i,        // entering the locked state
  input  logic        window_i,      // every 16 cycles while judged
  input  logic        hit_i,         // the integrator met upper_o at this edge
  input  logic [11:0] integ_i,       // I, 10.2
  input  logic [11:0] headroom_i,    // H, 1/4 fine code
  output logic [11:0] upper_o,       // highest I allowed, 10.2
  output logic        active_o       // I_ref frozen after the clamp acted
);

  localparam int unsigned AverageShift = 5;        // 32 windows of 16 cycles: 12.8 us
  localparam logic [8:0]  FreezeCycles = 9'd511;   // 12.8 us
  localparam logic [3:0]  QuietCycles  = 4'd15;

  // I_ref, with five more fraction bits for the running average
  logic [16:0]        ref_q;
  logic signed [17:0] difference;
  logic [8:0]         freeze_q;
  logic [3:0]         quiet_q;
  logic [12:0]        limit;
  assign difference = $signed({1'b0, integ_i, 5'b0}) - $signed({1'b0, ref_q});
  assign limit      = 13'(ref_q[16:5]) + 13'(headroom_i);
  assign upper_o    = (on_i && !limit[12]) ? limit[11:0] : '1;
  assign active_o   = freeze_q != '0;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ref_q    <= '0;
      freeze_q <= '0;
      quiet_q  <= QuietCycles;
    end else begin
      if (load_i)
        ref_q <= {integ_i, 5'b0};
      else if (on_i && window_i && freeze_q == '0)
        ref_q <= 17'($signed({1'b0, ref_q}) + (difference >>> AverageShift));

      // Freeze I_ref when the clamp starts to act after 15 quiet cycles. A hold
      // that lasts beyond the freeze lets I_ref follow, so a lasting supply
      // drop is tracked at last.
      if (on_i && hit_i && quiet_q == QuietCycles) freeze_q <= FreezeCycles;
      else if (freeze_q != '0)                     freeze_q <= freeze_q - 1'b1;
      if (on_i && hit_i)              quiet_q <= '0;
      else if (quiet_q != QuietCycles) quiet_q <= quiet_q + 1'b1;
    end
  end

endmodule
