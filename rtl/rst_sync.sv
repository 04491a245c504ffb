// rst_sync: reset synchroniser for the ref_clk domain. Asserts at once (the POR
// or RST_N may fall with no clock running) and releases on the second rising
// edge, so no flop leaves reset on an edge that races the release.
module rst_sync (
  input  logic clk_i,
  input  logic rst_ni,   // asynchronous: POR and RST_N combined outside
  output logic rst_no    // asynchronous assert, synchronous release
);

  logic [1:0] sync_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) sync_q <= 2'b00;
    else         sync_q <= {sync_q[0], 1'b1};
  end

  assign rst_no = sync_q[1];

endmodule
