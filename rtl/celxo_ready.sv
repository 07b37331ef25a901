module celxo_ready (
  input  logic clk_raw,
  input  logic amp_ok,
  input  logic en,
  output logic clk_out,
  output logic ready
);

  logic [1:0] amp_sync;
  logic [6:0] count;

  // amplitude-good synchroniser
  always_ff @(posedge clk_raw or negedge en)
    if (!en) amp_sync <= '0;
    else     amp_sync <= {amp_sync[0], amp_ok};

  // 128 edges of good amplitude before ready
  always_ff @(posedge clk_raw or negedge en)
    if (!en) begin
      count <= '0;
      ready <= 1'b0;
    end else if (!amp_sync[1]) begin
      count <= '0;
      ready <= 1'b0;
    end else if (!ready) begin
      count <= count + 1'b1;
      if (&count) ready <= 1'b1;
    end

  // glitch-free gate
`ifdef SYNTHESIS
  // The kit's integrated gate keeps the latch and the and behind one clock
  // pin, and its Liberty view checks ready against that pin.
  sg13g2_lgcp_1 clock_gate (
    .CLK  (clk_raw),
    .GATE (ready),
    .GCLK (clk_out)
  );
`else
  logic gate;

  always_latch
    if (!clk_raw) gate = ready;

  // The analog blocks keep running for about 15 ns after en falls, so the
  // latch closes in a low phase before the squarer parks clk_raw.
  assign clk_out = clk_raw & gate;
`endif

endmodule
