// dsm1: first-order delta-sigma modulator at 40 MHz on the code word's fraction.
//
//   acc[n+1]  = (acc[n] + frac[n]) mod 2^FracW
//   fine[n+1] = min(int[n] + carry[n], 2^IntW - 1)
//
// Over any 2^FracW cycles at a constant code the carries add up to frac exactly,
// so the mean fine code equals the code word to its LSB/256 (below the top code,
// where the clamp holds 1023). The dither is one LSB peak at the reference rate:
// about 0.03 % of the period at 640 MHz, which the 160 MHz outputs average over
// four DCO cycles. A zero fraction (manual mode) passes the integer unchanged.
module dsm1 #(
  parameter int unsigned IntW  = 10,
  parameter int unsigned FracW = 8,
  localparam int unsigned CodeW = IntW + FracW
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [CodeW-1:0] code_i,   // 10.8 from pi_filter
  output logic [IntW-1:0]  fine_o    // registered: the DCO fine code
);

  logic [FracW-1:0] acc_q;
  logic [FracW:0]   acc_sum;
  logic [IntW:0]    fine_sum;
  logic [IntW-1:0]  fine_d;

  assign acc_sum  = {1'b0, acc_q} + {1'b0, code_i[FracW-1:0]};
  assign fine_sum = {1'b0, code_i[CodeW-1:FracW]} + (IntW+1)'(acc_sum[FracW]);
  assign fine_d   = fine_sum[IntW] ? '1 : fine_sum[IntW-1:0];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      acc_q  <= '0;
      fine_o <= IntW'(512);   // mid range
    end else begin
      acc_q  <= acc_sum[FracW-1:0];
      fine_o <= fine_d;
    end
  end

endmodule
