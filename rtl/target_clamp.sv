// target_clamp: TARGET (N_target, 5.6 format, 11 bits) clamped to 8.0-16.0 on the
// whole value, with a flag (finding R1). 16.0 is 11'd1024 and fits; 4.6 did not.
module target_clamp #(
  parameter int unsigned W    = 11,          // 5 integer + 6 fraction bits
  parameter int unsigned NMin = 8 * 64,      // 8.0
  parameter int unsigned NMax = 16 * 64      // 16.0
) (
  input  logic [W-1:0] target_i,
  output logic [W-1:0] target_o,
  output logic         clamped_o
);

  always_comb begin
    if (target_i < W'(NMin)) begin
      target_o  = W'(NMin);
      clamped_o = 1'b1;
    end else if (target_i > W'(NMax)) begin
      target_o  = W'(NMax);
      clamped_o = 1'b1;
    end else begin
      target_o  = target_i;
      clamped_o = 1'b0;
    end
  end

endmodule
