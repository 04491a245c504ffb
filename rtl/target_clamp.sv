// TARGET clamp
module target_clamp (
  input  logic [15:0] value_i,     // the written word, read as 10.6
  output logic [10:0] target_o,    // 8.0 to 16.0
  output logic        clamped_o
);

  // Clamp the whole word, so 32.0 and above land on 16.0 and not on its low bits
  logic below, above;
  assign below     = value_i[15:9] == '0;
  assign above     = value_i[15:11] != '0 || (value_i[10] && value_i[9:0] != '0);
  assign target_o  = below ? 11'd512 : above ? 11'd1024 : value_i[10:0];
  assign clamped_o = below || above;

endmodule
