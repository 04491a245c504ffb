// TARGET clamp
module target_clamp #(
  parameter int unsigned NMin = 8 * 64,
  parameter int unsigned NMax = 16 * 64
) (
  input  logic [15:0] value_i,
  output logic [10:0] target_o,
  output logic        clamped_o
);

  // Clamp the whole written word, read as 10.6, so 32.0 and above land on 16.0
  always_comb begin
    if (value_i < 16'(NMin)) begin
      target_o  = 11'(NMin);
      clamped_o = 1'b1;
    end else if (value_i > 16'(NMax)) begin
      target_o  = 11'(NMax);
      clamped_o = 1'b1;
    end else begin
      target_o  = value_i[10:0];
      clamped_o = 1'b0;
    end
  end

endmodule
