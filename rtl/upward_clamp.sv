// Upward clamp of the integrator
module upward_clamp (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       on_i,          // locked state
  input  logic       load_i,        // entering the locked state
  input  logic       window_i,      // every 16 cycles while judged
  input  logic       hit_i,         // the integrator met upper_o at this edge
  input  logic [9:0] integ_i,       // I, whole fine codes
  input  logic [9:0] headroom_i,    // H, fine codes
  output logic [9:0] upper_o,       // highest I allowed, whole fine codes
  output logic       active_o       // I_ref frozen after the clamp acted
);

  localparam int unsigned AverageShift  = 5;        // 32 windows of 16 cycles: 12.8 us
  localparam logic [4:0]  FreezeWindows = 5'd31;    // 12.0 to 12.4 us

  // I_ref, with five more fraction bits for the running average
  logic [14:0]        ref_q;
  logic [4:0]         freeze_q;
  logic               hit_now_q, hit_last_q;
  logic [10:0]        limit;
  assign limit      = 11'(ref_q[14:5]) + 11'(headroom_i);
  assign upper_o    = (on_i && !limit[10]) ? limit[9:0] : '1;
  assign active_o   = freeze_q != '0;

  // I_ref needs no reset: it is loaded on entering the locked state
  always_ff @(posedge clk_i) begin
    if (load_i)
      ref_q <= {integ_i, 5'b0};
    else if (on_i && window_i && freeze_q == '0)
      ref_q <= ref_q + 15'(integ_i) - 15'(ref_q >> AverageShift);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      freeze_q   <= '0;
      hit_now_q  <= 1'b0;
      hit_last_q <= 1'b0;
    end else begin
      // Freeze I_ref when the clamp starts to act after a whole window without
      // acting. A hold that lasts beyond the freeze lets I_ref follow, so a
      // lasting supply drop is tracked at last.
      if (on_i && hit_i && !hit_now_q && !hit_last_q) freeze_q <= FreezeWindows;
      else if (window_i && freeze_q != '0)            freeze_q <= freeze_q - 1'b1;
      if (window_i) begin
        hit_last_q <= hit_now_q || (on_i && hit_i);
        hit_now_q  <= 1'b0;
      end else if (on_i && hit_i) begin
        hit_now_q  <= 1'b1;
      end
    end
  end

endmodule
