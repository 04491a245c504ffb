// Loop bench wrapper for d_cosim
//
// d_cosim (Icarus, simulation="ivlng") maps the deck's node lists onto one
// input and one output vector, first node to the most significant bit:
//   din  = {por_n, ref_clk, tdc_q[19:0]}
//   dout = {done, mark, quad_en, lock, lol, band_d[4:0], fine_d[9:0]}
// loop_writes.txt in the run folder holds the register writes, one
// "edge addr data" line each. Edge 0 writes are made before the first
// reference edge: the wrapper resets the logic and clocks it through them on
// a 2 ps clock of its own once por_n is high, which leaves it in the state
// those writes and a settled serial unit give. Writes at edge n > 0 are taken by the n-th rising
// edge of ref_clk; addr 8 marks the edge after which the run ends. Every
// rising edge appends one row to loop_edges.txt, and done rises at the end edge.
`timescale 1ps/1ps
module cosim_top (
  input  logic [21:0] din,
  output logic [19:0] dout
);
  localparam int MaxWrites = 64;
  localparam int SettleClocks = 160;
  localparam logic [2:0] AddrCtrl = 3'd0, AddrStatus = 3'd6;

  logic        por_n, ref_clk;
  logic [19:0] tdc_q;
  assign por_n   = din[21];
  assign ref_clk = din[20];
  assign tdc_q   = din[19:0];

  // Before the run the logic runs on the wrapper's own clock and reset
  logic        early, early_clk, early_rst_n;
  logic        clk, rst_n;
  assign clk   = early ? early_clk : ref_clk;
  assign rst_n = por_n & early_rst_n;

  logic        reg_we;
  logic [2:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic [4:0]  band_d;
  logic [9:0]  fine_d;
  logic        quad_en, lock, lol;

  troughtrack_logic u_logic (
    .ref_clk   (clk),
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

  int unsigned write_edge [MaxWrites];
  int unsigned write_addr [MaxWrites];
  int unsigned write_data [MaxWrites];
  int unsigned writes, end_edge, released;
  logic        done, mark;
  logic [19:0] q_fall;
  integer      edge_file;

  // Read the write sequence
  task automatic read_sequence();
    int unsigned e, a, d;
    int          fields;
    integer      sequence_file;
    sequence_file = $fopen("loop_writes.txt", "r");
    if (sequence_file == 0) $fatal(1, "cosim_top: loop_writes.txt not found");
    while (!$feof(sequence_file)) begin
      fields = $fscanf(sequence_file, "%d %d %d\n", e, a, d);
      if (fields == 3 && a == 8) end_edge = e;
      else if (fields == 3 && writes < MaxWrites) begin
        write_edge[writes] = e;
        write_addr[writes] = a;
        write_data[writes] = d;
        writes++;
      end else if (fields != -1)
        $fatal(1, "cosim_top: loop_writes.txt has a line that is not \"edge addr data\"");
    end
    $fclose(sequence_file);
    if (end_edge == 0) $fatal(1, "cosim_top: loop_writes.txt names no end edge");
  endtask

  task automatic early_cycle();
    #1 early_clk = 1'b1;
    #1 early_clk = 1'b0;
  endtask

  // Reset, then the edge 0 writes, on the wrapper's clock
  initial begin
    writes = 0;
    end_edge = 0;
    released = 0;
    done = 1'b0;
    mark = 1'b0;
    q_fall = '0;
    reg_we = 1'b0;
    reg_addr = AddrStatus;
    reg_wdata = '0;
    early = 1'b1;
    early_clk = 1'b0;
    early_rst_n = 1'b0;
    read_sequence();
    edge_file = $fopen("loop_edges.txt", "w");
    $fdisplay(edge_file, "# time_ps edge we addr data band_d fine_d quad_en lock lol status tdc_q");

    // The por releases just after t = 0 in a preset run
    wait (por_n === 1'b1);
    #10 early_rst_n = 1'b1;
    repeat (4) early_cycle();
    for (int k = 0; k < writes; k++)
      if (write_edge[k] == 0) begin
        reg_we = 1'b1;
        reg_addr = 3'(write_addr[k]);
        reg_wdata = 16'(write_data[k]);
        early_cycle();
      end
    reg_we = 1'b0;
    reg_addr = AddrStatus;
    repeat (SettleClocks) early_cycle();
    if (!por_n) $fatal(1, "cosim_top: por_n was low while the logic was set up");
    if (ref_clk) $fatal(1, "cosim_top: ref_clk rose while the logic was set up");
    early = 1'b0;
  end

  // Count edges since release, log the code the register takes here
  always @(posedge ref_clk) if (!early) begin
    released = rst_n ? released + 1 : 0;
    if (reg_we && reg_addr == AddrCtrl && (reg_wdata[1:0] == 2'd1 || reg_wdata[1:0] == 2'd2))
      mark <= 1'b1;
    $fdisplay(edge_file, "%0t %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", $time, released,
              reg_we, reg_addr, reg_wdata, band_d, fine_d, quad_en, lock, lol, reg_rdata, q_fall);
    $fflush(edge_file);
    if (rst_n && released >= end_edge) done <= 1'b1;
  end

  // Set up the next edge's write, half a cycle ahead
  always @(negedge ref_clk) if (!early) begin
    q_fall    <= tdc_q;
    reg_we    <= 1'b0;
    reg_addr  <= AddrStatus;
    reg_wdata <= '0;
    for (int k = 0; k < writes; k++)
      if (rst_n && write_edge[k] != 0 && write_edge[k] == released + 1) begin
        reg_we    <= 1'b1;
        reg_addr  <= 3'(write_addr[k]);
        reg_wdata <= 16'(write_data[k]);
      end
  end

  assign dout = {done, mark, quad_en, lock, lol, band_d, fine_d};
endmodule
