// Activity testbench top
`timescale 1ns / 1ps
module logic_activity (
  input  wire        ref_clk,
  input  wire        rst_n,
  input  wire [19:0] tdc_q,
  input  wire        reg_we,
  input  wire [2:0]  reg_addr,
  input  wire [15:0] reg_wdata,
  output wire [15:0] reg_rdata,
  output wire [4:0]  band_d,
  output wire [9:0]  fine_d,
  output wire        quad_en,
  output wire        lock,
  output wire        lol,
  input  wire        dump
);

  troughtrack_logic dut (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .tdc_q     (tdc_q),
    .reg_we    (reg_we),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .band_d    (band_d),
    .fine_d    (fine_d),
    .quad_en   (quad_en),
    .lock      (lock),
    .lol       (lol)
  );

  // Start the dump at the window's first edge, so the file's first time is
  // the window's start: OpenSTA counts activity from the first time stamp.
  reg [8*256-1:0] vcd;
  initial if (!$value$plusargs("vcd=%s", vcd)) vcd = "activity.vcd";
  always @(posedge dump) begin
    $dumpfile(vcd);
    $dumpvars(0, dut);
  end

endmodule
