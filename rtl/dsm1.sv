// First-order delta-sigma modulator
module dsm1 #(
  parameter int unsigned IntW  = 10,
  parameter int unsigned FracW = 8
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  run_i,
  input  logic [IntW+FracW-1:0] code_i,
  output logic [IntW-1:0]       fine_o
);

  logic [FracW-1:0] acc_q;
  logic [FracW:0]   acc_sum;
  logic [IntW:0]    fine_sum;

  // Carry of the fraction into the integer part
  assign acc_sum  = {1'b0, acc_q} + {1'b0, code_i[FracW-1:0]};
  assign fine_sum = {1'b0, code_i[IntW+FracW-1:FracW]} + (IntW+1)'(acc_sum[FracW]);
  assign fine_o   = fine_sum[IntW] ? '1 : fine_sum[IntW-1:0];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni)    acc_q <= '0;
    else if (run_i) acc_q <= acc_sum[FracW-1:0];
    else            acc_q <= '0;
  end

endmodule
