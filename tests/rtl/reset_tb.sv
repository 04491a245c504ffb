// Reset testbench
`timescale 1ns/1ps
module reset_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [19:0] tdc_q = 20'h0F0F3;
  logic        reg_we = 1'b0;
  logic [2:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [4:0]  band_d;
  logic [9:0]  fine_d;
  logic        quad_en, lock, lol;
  logic        clock_on = 1'b0;

  troughtrack_logic dut (.*);

  int checks = 0, failures = 0, edges = 0;

  always #12.5 if (clock_on) ref_clk = ~ref_clk;
  always @(posedge ref_clk) edges++;

  // Look at every output, with each register address on the read port
  task automatic check(input string when);
    logic [2:0] keep;
    keep = reg_addr;
    for (int a = 0; a < 8; a++) begin
      reg_addr = 3'(a);
      #0.01;
      checks++;
      if ($isunknown(reg_rdata) || $isunknown(band_d) || $isunknown(fine_d) ||
          $isunknown(quad_en) || $isunknown(lock) || $isunknown(lol)) begin
        failures++;
        if (failures <= 10)
          $display("reset_test: unknown output %s, address %0d: rdata %b band %b fine %b quad_en %b lock %b lol %b",
                   when, a, reg_rdata, band_d, fine_d, quad_en, lock, lol);
      end
    end
    reg_addr = keep;
  endtask

  task automatic read(input logic [2:0] addr, output logic [15:0] value);
    reg_addr = addr;
    #0.01 value = reg_rdata;
  endtask

  logic [15:0] value;
  int          accepted;

  initial begin
    // Reset falls before any clock edge, as the POR holds it; then the clock runs
    #0.5 rst_n = 1'b0;
    #0.5 check("before the first clock edge");
    clock_on = 1'b1;
    repeat (4) begin
      @(posedge ref_clk) #1 check("in reset after a rising edge");
      @(negedge ref_clk) #1 check("in reset after a falling edge");
    end

    // Release after a falling edge, and offer GUARD = k at the k-th rising edge after
    // it: the first value taken tells the edge on which the logic left reset
    @(negedge ref_clk) #1 rst_n = 1'b1;
    edges = 0;
    accepted = 0;
    for (int k = 1; k <= 8; k++) begin
      reg_we = k <= 4;
      reg_addr = 3'd2;
      reg_wdata = 16'(k);
      @(posedge ref_clk) #1;
      reg_we = 1'b0;
      read(3'd2, value);
      if (accepted == 0 && value != 0) accepted = int'(value);
      check($sformatf("%0d edges after release", k));
      @(negedge ref_clk) #1 check($sformatf("%0d and a half edges after release", k));
    end
    checks++;
    if (accepted != 3) begin
      failures++;
      $display("reset_test: the first write taken was at edge %0d after release, not 3", accepted);
    end

    // Assert reset again between edges: it must act at once
    #3 rst_n = 1'b0;
    #1 read(3'd2, value);
    checks++;
    if (value !== 16'd0 || quad_en !== 1'b0) begin
      failures++;
      $display("reset_test: reset asserted between edges did not act at once (GUARD %h)", value);
    end
    check("after reset asserted between edges");

    $display("reset_test: %0d checks, %0d failures, writes taken from edge %0d after release",
             checks, failures, accepted);
    if (failures != 0) $fatal(1, "reset_test: FAILED");
    $finish;
  end

endmodule
