`timescale 1ps/1ps

module celxo_ready_tb;

  localparam int HALF = 3215;
  localparam int PERIOD = 2 * HALF;
  localparam int RUN_HOLD_MIN = 14300;
  localparam int RUN_HOLD_MAX = 23800;

  // Hold of amp_held: the project row's least value, two periods and the slow
  // view's path from an edge to ready, and the longest seen with mismatch.
  localparam int AMP_HOLD_MIN = 14300;
  localparam int AMP_HOLD_MAX = 43000;

  logic en, amp_ok, amp_held, clk_raw, run;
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

  // enable extender: run follows en up at once and down run_hold later
  int run_hold = RUN_HOLD_MIN;
  int en_changes = 0;

  task automatic release_run(input int change);
    #(run_hold);
    if (en_changes == change && en === 1'b0) run = 1'b0;
  endtask

  always @(en) begin
    en_changes++;
    if (en === 1'b1) run = 1'b1;
    else if (en === 1'b0) fork release_run(en_changes); join_none
  end

  // amplitude hold: amp_held follows amp_ok up at once and down amp_hold later
  int amp_hold = AMP_HOLD_MIN;
  int amp_changes = 0;

  task automatic release_held(input int change);
    #(amp_hold);
    if (amp_changes == change && amp_ok === 1'b0) amp_held = 1'b0;
  endtask

  always @(amp_ok) begin
    amp_changes++;
    if (amp_ok === 1'b1) amp_held = 1'b1;
    else if (amp_ok === 1'b0) fork release_held(amp_changes); join_none
    else amp_held = 1'bx;
  end

  // squarer: parked low without run, resting high with run and no signal,
  // otherwise the crystal's clock, which a stop holds at its level
  logic swinging = 1'b0;
  logic stopped = 1'b0;

  always begin
    if (run !== 1'b1) begin
      clk_raw = (run === 1'b0) ? 1'b0 : 1'bx;
      @(run);
    end else if (!swinging) begin
      clk_raw = 1'b1;
      @(run or swinging);
    end else if (stopped) begin
      @(run or swinging or stopped);
    end else begin
      #HALF if (run === 1'b1 && swinging && !stopped) clk_raw = !clk_raw;
    end
  end

  // edges and pulses
  int      edges = 0;
  realtime last_edge = -1.0;
  always @(posedge clk_raw) begin
    edges++;
    last_edge = $realtime;
  end

  realtime rise_time;
  realtime shortest_high = 1e9;
  int      pulses = 0;
  always @(posedge clk_out) begin
    rise_time = $realtime;
    check(run === 1'b1, "clk_out rises without run");
  end
  always @(negedge clk_out) begin
    pulses++;
    if ($realtime - rise_time < shortest_high) shortest_high = $realtime - rise_time;
  end

  // ready, and with it the gate's input, moves only on rising edges of clk_raw,
  // while run clears the registers, or when amp_held clears them with the clock
  // stopped for more than a period
  bit armed = 1'b0;
  always @(ready)
    if (armed)
      check(ready !== 1'bx && ($realtime == last_edge || run === 1'b0 ||
                               (amp_held === 1'b0 && $realtime - last_edge > PERIOD)),
            $sformatf("ready went %b away from an edge of clk_raw", ready));

  // while the clock runs, the synchroniser has taken ready low before amp_held falls
  always @(negedge amp_held)
    if (armed && run === 1'b1 && $realtime - last_edge <= PERIOD)
      check(ready === 1'b0, "ready still high when amp_held fell with the clock running");

  always @(clk_out)
    if (armed) check(clk_out !== 1'bx, "clk_out unknown");

  // run must not fall before the gate has shut
  realtime run_fall;
  realtime closest_run = 1e9;
  always @(negedge run)
    if (armed) begin
      run_fall = $realtime;
      check(clk_out === 1'b0, "clk_out high when run fell");
      if ($realtime - rise_time - HALF < closest_run) closest_run = $realtime - rise_time - HALF;
    end

  task automatic await_ready(input string after);
    int start = edges;
    while (ready !== 1'b1 && edges - start < 200) @(posedge clk_raw);
    #1;
    check(ready === 1'b1, $sformatf("no ready %s", after));
  endtask

  task automatic enable();
    en = 1'b1;
    #300 swinging = 1'b1;
  endtask

  // Disable at a given delay after a rising edge of clk_raw, with amp_ok held
  // high, and follow it until the squarer parks.
  task automatic disable_at(input int delay, input int hold);
    int edge_at_fall;
    run_hold = hold;
    @(posedge clk_raw);
    shortest_high = 1e9;
    #(delay) en = 1'b0;
    edge_at_fall = edges;
    #1;
    check(clk_out === (delay < HALF), $sformatf("clk_out cut or started by en falling %0d ps after an edge", delay));
    @(posedge clk_raw);
    #1;
    check(ready === 1'b0, $sformatf("ready high after the first edge past en (%0d ps)", delay));
    wait (run === 1'b0);
    #(2 * PERIOD);
    check(clk_raw === 1'b0 && clk_out === 1'b0 && ready === 1'b0,
          $sformatf("outputs not low after a disable %0d ps after an edge", delay));
    check(shortest_high >= HALF - 1, $sformatf("pulse of %0.0f ps at a disable %0d ps after an edge",
                                                shortest_high, delay));
  endtask

  // Loss of amplitude at a given delay after a rising edge of clk_raw, with the
  // clock running: ready falls on the second edge, before amp_held.
  task automatic lose_amplitude_at(input int delay, input int hold);
    amp_hold = hold;
    @(posedge clk_raw);
    shortest_high = 1e9;
    #(delay) amp_ok = 1'b0;
    @(posedge clk_raw);
    #1;
    check(ready === 1'b1, $sformatf("ready fell ahead of the synchroniser (%0d ps)", delay));
    @(posedge clk_raw);
    #1;
    check(ready === 1'b0, $sformatf("ready high two edges after amp_ok (%0d ps)", delay));
    wait (amp_held === 1'b0);
    repeat (2) @(posedge clk_raw);
    #1;
    check(ready === 1'b0 && clk_out === 1'b0, $sformatf("outputs not low after amp_held (%0d ps)", delay));
    check(shortest_high >= HALF - 1, $sformatf("pulse of %0.0f ps at a loss %0d ps after an edge",
                                                shortest_high, delay));
    amp_ok = 1'b1;
  endtask

  // Clock stopped at a level, then amp_ok falls 100 ns later. ready falls when
  // amp_held does, and the pulse in progress is not cut. The clock then resumes
  // and the gate stays shut until a new count.
  task automatic stop_clock(input logic level, input int hold);
    int pulses_before;
    amp_hold = hold;
    do @(clk_raw); while (clk_raw !== level);
    shortest_high = 1e9;
    #1000 stopped = 1'b1;
    #100000 amp_ok = 1'b0;
    #(hold - 1);
    check(ready === 1'b1, $sformatf("ready fell before amp_held, clock stopped %b", level));
    #2;
    check(ready === 1'b0, $sformatf("ready high after amp_held fell, clock stopped %b", level));
    check(clk_out === level, $sformatf("clk_out cut with the clock stopped %b", level));
    pulses_before = pulses;
    #20000 stopped = 1'b0;
    repeat (8) @(posedge clk_raw);
    #1;
    check(clk_out === 1'b0 && pulses - pulses_before == level,
          $sformatf("clk_out pulsed after the stop at %b", level));
    check(shortest_high >= HALF - 1, $sformatf("pulse of %0.0f ps at a stop at %b", shortest_high, level));
    amp_ok = 1'b1;
    repeat (128) @(posedge clk_raw);
    #1;
    check(ready === 1'b0, $sformatf("ready before a new count after the stop at %b", level));
    await_ready($sformatf("after the clock stopped %b", level));
  endtask

  int phases[$] = '{1, 200, 1000, 2000, 3000, 3214, 3215, 3216, 4000, 5000, 6000, 6300, 6420, 6429};

  initial begin
    // power-up: every input unknown, then en low; run falls after the hold and
    // the squarer parks clk_raw
    en = 1'bx;
    amp_ok = 1'bx;
    run = 1'bx;
    #1000 en = 1'b0;
    wait (run === 1'b0);
    #10;
    armed = 1'b1;
    check(clk_raw === 1'b0 && ready === 1'b0 && clk_out === 1'b0, "outputs known and low once run is low");
    #5000;
    check(ready === 1'b0 && clk_out === 1'b0, "outputs low while disabled with amp_ok unknown");
    amp_ok = 1'b0;
    #(2 * AMP_HOLD_MAX);

    // enable with no signal: the squarer rests high, the gate stays shut
    en = 1'b1;
    #5000;
    check(clk_raw === 1'b1 && clk_out === 1'b0, "no clock while the squarer rests high");

    // amplitude good: ready after two synchroniser stages and 128 edges
    swinging = 1'b1;
    repeat (4) @(posedge clk_raw);
    #1000 amp_ok = 1'b1;
    repeat (129) @(posedge clk_raw);
    #1;
    check(ready === 1'b0, "ready still low after 129 edges");
    @(posedge clk_raw);
    #1;
    check(ready === 1'b1, "ready after 130 edges");
    check(clk_out === 1'b0, "gate opens in a low phase");
    repeat (4) @(posedge clk_raw);
    shortest_high = 1e9;
    pulses = 0;
    repeat (8) @(posedge clk_raw);
    #1;
    check(shortest_high >= HALF - 1 && pulses >= 7, "gated clock carries full pulses");

    // amplitude lost: ready falls on the second edge, no runt on the way
    shortest_high = 1e9;
    #1000 amp_ok = 1'b0;
    @(posedge clk_raw);
    #1;
    check(ready === 1'b1, "ready falls ahead of the synchroniser");
    @(posedge clk_raw);
    #1;
    check(ready === 1'b0, "ready falls on the second edge after amp_ok");
    repeat (4) @(posedge clk_raw);
    check(shortest_high >= HALF - 1, "no runt when the amplitude is lost");
    amp_ok = 1'b1;
    await_ready("after the amplitude returns");

    // losses of amplitude at phases across a whole period, with the shortest
    // and the longest hold of amp_held
    foreach (phases[index]) begin
      lose_amplitude_at(phases[index], AMP_HOLD_MIN);
      await_ready($sformatf("after a loss %0d ps after an edge", phases[index]));
      lose_amplitude_at(phases[index], AMP_HOLD_MAX);
      await_ready($sformatf("after a loss %0d ps after an edge, long hold", phases[index]));
    end

    // clock stopped high and low with ready high, with either hold
    stop_clock(1'b1, AMP_HOLD_MIN);
    stop_clock(1'b0, AMP_HOLD_MIN);
    stop_clock(1'b1, AMP_HOLD_MAX);
    stop_clock(1'b0, AMP_HOLD_MAX);

    // Disables at phases across a whole period, with the shortest and the
    // longest hold of run. The squarer parks clk_raw when run falls, so the
    // gate must have shut by then.
    foreach (phases[index]) begin
      disable_at(phases[index], RUN_HOLD_MIN);
      enable();
      await_ready($sformatf("after a disable %0d ps after an edge", phases[index]));
      disable_at(phases[index], RUN_HOLD_MAX);
      enable();
      await_ready($sformatf("after a disable %0d ps after an edge, long hold", phases[index]));
    end

    // A disable shorter than the hold of run: the gate shuts, and ready waits
    // for a new count although amp_ok stays high.
    run_hold = RUN_HOLD_MIN;
    @(posedge clk_raw);
    shortest_high = 1e9;
    #(HALF + 100) en = 1'b0;
    #8000 en = 1'b1;
    #1;
    check(ready === 1'b0 && run === 1'b1, "ready low and run high during a short disable");
    repeat (128) @(posedge clk_raw);
    #1;
    check(ready === 1'b0, "ready before a new count after a short disable");
    await_ready("after a short disable");
    check(shortest_high >= HALF - 1, "no runt at a short disable");

    // a low pulse on en between two edges may be missed, but cuts no pulse
    @(posedge clk_raw);
    shortest_high = 1e9;
    #100 en = 1'b0;
    #2000 en = 1'b1;
    repeat (4) @(posedge clk_raw);
    check(shortest_high >= HALF - 1, "no runt at a disable between two edges");
    await_ready("after a disable between two edges");

    $display("least time from the last clk_out pulse to run falling: %0.0f ps", closest_run);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
