`timescale 1ps/1ps

module celxo_ready_tb;

  localparam int HALF = 3215;

  logic clk_raw, amp_ok, en;
  logic clk_out, ready;
  int   failures = 0;
  int   checks = 0;

  celxo_ready dut (.*);

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  task automatic cycle();
    #HALF clk_raw = 1'b1;
    #HALF clk_raw = 1'b0;
  endtask

  realtime rise_time;
  realtime shortest_high = 1e9;
  always @(posedge clk_out) rise_time = $realtime;
  always @(negedge clk_out)
    if ($realtime - rise_time < shortest_high) shortest_high = $realtime - rise_time;

  initial begin
    // power-up: clk_raw unknown, then parked low by the squarer
    en = 1'b0;
    amp_ok = 1'bx;
    clk_raw = 1'bx;
    #1000;
    check(ready === 1'b0, "ready known and low with en low");
    clk_raw = 1'b0;
    amp_ok = 1'b0;
    #1000;
    check(clk_out === 1'b0 && ready === 1'b0, "outputs known and low once clk_raw parks");

    // enable with no signal yet: the squarer rests high, the gate stays shut
    en = 1'b1;
    #100 clk_raw = 1'b1;
    #5000;
    check(clk_out === 1'b0, "no clock while the squarer rests high");
    clk_raw = 1'b0;

    // amplitude good: ready after two synchroniser stages and 128 edges
    amp_ok = 1'b1;
    repeat (129) cycle();
    check(ready === 1'b0, "ready still low after 129 edges");
    cycle();
    check(ready === 1'b1, "ready after 130 edges");
    check(clk_out === 1'b0, "gate opens in a low phase");
    repeat (4) cycle();
    shortest_high = 1e9;
    repeat (8) cycle();
    check(shortest_high > 0.99 * HALF, "gated clock carries full pulses");

    // amplitude lost: ready falls, no runt on the way
    amp_ok = 1'b0;
    repeat (4) cycle();
    check(ready === 1'b0, "ready falls with the synchronised amp_ok");
    amp_ok = 1'b1;
    repeat (140) cycle();
    check(ready === 1'b1, "ready again after the amplitude returns");

    // Disable 0.2 ns into a high phase. The enable extender keeps clk_raw
    // running for 15 ns, then the squarer parks it low.
    shortest_high = 1e9;
    #HALF clk_raw = 1'b1;
    #200 en = 1'b0;
    #100;
    check(ready === 1'b0, "ready falls with en");
    check(clk_out === 1'b1, "the pulse in progress is not cut");
    #(HALF - 300) clk_raw = 1'b0;
    #HALF clk_raw = 1'b1;
    #HALF clk_raw = 1'b0;
    #(15000 - 3 * HALF);
    check(clk_out === 1'b0, "gate shut after the next low phase");
    check(shortest_high > 0.99 * HALF, "no runt pulse at the disable");

    // disable in a low phase
    en = 1'b1;
    amp_ok = 1'b1;
    repeat (140) cycle();
    check(ready === 1'b1, "ready after re-enable");
    #(HALF / 2) en = 1'b0;
    #10;
    check(clk_out === 1'b0 && ready === 1'b0, "disable in a low phase stops at once");
    shortest_high = 1e9;
    cycle();
    check(clk_out === 1'b0 && shortest_high > 1e8, "no pulse after a disable in a low phase");

    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
