`timescale 1ps/1ps

module celxo_ready_reset_tb;

  localparam int HALF = 3215;
  localparam int BOUND = 2;
  localparam int EDGES = 16;

  logic clk_raw, amp_ok, en;
  wire  clk_out, ready;
  int   unknown = 0;
  int   edges = 0;

  celxo_ready dut (.*);

  task automatic sample(input string when);
    if ($isunknown(clk_out) || $isunknown(ready)) begin
      unknown++;
      $display("unknown at %0t ps, %s: clk_out %b, ready %b", $time, when, clk_out, ready);
    end
  endtask

  always @(posedge clk_raw) edges++;

  initial begin
    // every input unknown, then en low with amp_ok still unknown
    clk_raw = 1'bx;
    amp_ok = 1'bx;
    en = 1'bx;
    #(4 * HALF);
    en = 1'b0;

    // clk_raw runs on, unknown data on amp_ok
    #HALF clk_raw = 1'b0;
    while (edges < EDGES) begin
      #HALF clk_raw = 1'b1;
      #100 if (edges >= BOUND) sample("high phase");
      #(HALF - 100) clk_raw = 1'b0;
      #100 if (edges >= BOUND) sample("low phase");
      amp_ok = (edges % 3 == 0) ? 1'bx : edges[0];
    end

    // parked low as the squarer leaves it
    #(4 * HALF);
    sample("parked");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
