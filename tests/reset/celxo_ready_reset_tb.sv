`timescale 1ps/1ps

module celxo_ready_reset_tb;

  localparam int HALF = 3215;
  localparam int RUN_HOLD = 15000;
  localparam int READY_EDGES = 130;

  logic clk_raw, amp_ok, en, run;
  wire  clk_out, ready;
  bit   defined = 1'b0;
  bit   swinging = 1'b0;
  int   unknown = 0;
  int   edges = 0;
  int   pulses = 0;
  int   ready_rises = 0;

  celxo_ready dut (.*);

  task automatic sample(input string when);
    if ($isunknown(clk_out) || $isunknown(ready)) begin
      unknown++;
      $display("unknown at %0t ps, %s: clk_out %b, ready %b", $time, when, clk_out, ready);
    end
  endtask

  // from the defined point on, every change of an output is checked
  always @(clk_out or ready) if (defined) sample("output changed");

  always @(posedge clk_raw) edges++;
  always @(posedge ready) if (defined) ready_rises++;
  always @(negedge clk_out) if (defined) pulses++;

  // squarer: the crystal's clock while run is high and the crystal swings,
  // parked low at once when run falls
  always begin
    wait (swinging && run === 1'b1);
    #HALF if (run === 1'b1) clk_raw = 1'b0;
    #HALF if (run === 1'b1) clk_raw = 1'b1;
  end
  always @(negedge run) clk_raw = 1'b0;

  initial begin
    // every input unknown at power-up
    clk_raw = 1'bx;
    amp_ok = 1'bx;
    en = 1'bx;
    run = 1'bx;
    #(4 * HALF);

    // en low; run follows once its hold has passed and the squarer parks.
    // amp_ok stays unknown while run is low, which the logic must ignore.
    en = 1'b0;
    #RUN_HOLD run = 1'b0;
    #10;
    defined = 1'b1;
    sample("defined point");
    #20000;

    // enable: run at once, the squarer rests high until the crystal swings
    en = 1'b1;
    #50 run = 1'b1;
    amp_ok = 1'b0;
    #300 clk_raw = 1'b1;
    #100000 swinging = 1'b1;

    // amp_ok rises between edges, then the whole count to ready
    repeat (20) @(posedge clk_raw);
    #1200 amp_ok = 1'b1;
    repeat (READY_EDGES + 20) @(posedge clk_raw);

    // disable 0.2 ns into a high phase; run holds the squarer on, then it parks
    #200 en = 1'b0;
    #RUN_HOLD run = 1'b0;
    amp_ok = 1'b0;
    swinging = 1'b0;
    #50000;
    sample("parked");

    if (ready_rises == 0 || pulses == 0) begin
      $display("no ready cycle: ready rose %0d times, %0d clk_out pulses", ready_rises, pulses);
      $finish;
    end
    $display("clk_out pulses: %0d, clk_raw edges: %0d", pulses, edges);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
