module celxo_ready (
  input  logic clk_raw,
  input  logic amp_ok,
  input  logic amp_held,
  input  logic en,
  input  logic run,
  output logic clk_out,
  output logic ready
);

  logic clear_n;
  logic amp_meta;
  logic good;
  logic [6:0] count;
  logic counted;

  // Every register clears while run or amp_held is low. run falls at least
  // 14 ns after en, and amp_held at least 21 ns after amp_ok. By then a running
  // clk_raw has taken ready low on its own edges, so the clear never changes
  // the gate's input while the clock runs. With the clock stopped, amp_held
  // alone takes ready low.
  assign clear_n = run & amp_held;

  // Synchroniser. en joins at the second stage, because two stages would hold
  // the gate open up to 2.5 periods after en falls, past the earliest fall of run.
  always_ff @(posedge clk_raw or negedge clear_n)
    if (!clear_n) {good, amp_meta} <= '0;
    else          {good, amp_meta} <= {amp_meta & en, amp_ok};

  // 128 edges of good amplitude before ready
  always_ff @(posedge clk_raw or negedge clear_n)
    if (!clear_n) begin
      count <= '0;
      counted <= 1'b0;
    end else if (!good) begin
      count <= '0;
      counted <= 1'b0;
    end else if (!counted) begin
      count <= count + 1'b1;
      if (&count) counted <= 1'b1;
    end

  assign ready = counted & good;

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

  assign clk_out = clk_raw & gate;
`endif

endmodule
