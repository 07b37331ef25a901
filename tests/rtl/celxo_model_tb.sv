`timescale 1ps/1fs

module celxo_model_tb;

  // The motional arm is scaled by 100 (L1 down, C3 up) to cut tau from 120 us
  // to 1.2 us. L1 C3 stays put, but the clock moves from 155.55 to 158.53 MHz
  // because the core's reactance weighs more against the smaller arm. The arm's
  // values come from benches/crystal.spice through the Makefile.
  parameter real CRYSTAL_R3_OHM = 0.0;
  parameter real CRYSTAL_L1_H = 0.0;
  parameter real CRYSTAL_C3_F = 0.0;
  localparam real SCALE = 100.0;
  localparam real L1_H = CRYSTAL_L1_H / SCALE;
  localparam real C3_F = CRYSTAL_C3_F * SCALE;
  localparam int SYNC_EDGES = 2;
  localparam int COUNT_EDGES = 128;
  localparam realtime READY_LIMIT = 40.0e6;

  logic en;
  wire  clk_raw, amp_ok, amp_held, run, clk_out, ready;
  real  current_a, xin_v;
  int   failures = 0;

  celxo_model #(.R3_OHM(CRYSTAL_R3_OHM), .L1_H(L1_H), .C3_F(C3_F)) model (.*);
  celxo_ready dut (.*);

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  // good edges: rising edges of clk_raw with amp_ok high since it last rose
  int good_edges = 0;
  int edges = 0;
  always @(posedge clk_raw) begin
    edges++;
    good_edges = (amp_ok && en) ? good_edges + 1 : 0;
  end
  always @(negedge en) good_edges = 0;

  always @(posedge ready) begin
    check(good_edges == SYNC_EDGES + COUNT_EDGES,
          $sformatf("ready after %0d good edges, not %0d", good_edges, SYNC_EDGES + COUNT_EDGES));
    check(en === 1'b1, "ready while en is low");
  end

  // pulses on clk_out
  realtime clk_out_rise;
  int      clk_out_pulses = 0;
  always @(posedge clk_out) begin
    clk_out_rise = $realtime;
    check(ready === 1'b1, "clk_out rises while ready is low");
    check(clk_raw === 1'b1, "clk_out rises without clk_raw");
  end
  always @(negedge clk_out) begin
    clk_out_pulses++;
    check($realtime - clk_out_rise >= model.HALF_PERIOD_PS - 1.0,
          $sformatf("clk_out pulse of %0.1f ps against a clk_raw high time of %0.1f ps",
                    $realtime - clk_out_rise, model.HALF_PERIOD_PS));
  end
  always @(clk_out) check(!$isunknown(clk_out), "clk_out unknown");

  // ready, the gate's input, moves only on rising edges of clk_raw, while run
  // clears the logic, or when amp_held clears it with the clock stopped for
  // more than a period
  realtime clk_raw_rise = -1.0e9;
  always @(posedge clk_raw) clk_raw_rise = $realtime;
  always @(ready)
    check(!$isunknown(ready) && ($realtime == clk_raw_rise || run === 1'b0 ||
                                 (amp_held === 1'b0 && $realtime - clk_raw_rise > 2.0 * model.HALF_PERIOD_PS)),
          $sformatf("ready went %b away from an edge of clk_raw", ready));

  // while the clock runs, the synchroniser has taken ready low before amp_held falls
  always @(negedge amp_held)
    if ($realtime - clk_raw_rise <= 2.0 * model.HALF_PERIOD_PS)
      check(ready === 1'b0, "ready still high when amp_held fell with the clock running");

  // the squarer parks clk_raw when run falls, so the gate must be shut by then
  logic run_before = 1'bx;
  always @(run) begin
    if (run_before === 1'b1 && run === 1'b0)
      check(clk_out === 1'b0 && dut.gate === 1'b0, "gate still open when run fell");
    run_before = run;
  end

  real late_ps[] = '{100.0, 10.0, 1.0};

  task automatic await_ready(input string after);
    realtime start = $realtime;
    while (ready !== 1'b1 && $realtime - start < READY_LIMIT) #1000;
    check(ready === 1'b1, $sformatf("no ready %s", after));
  endtask

  task automatic await_edges(input int count);
    repeat (count) @(posedge clk_raw);
  endtask

  // Disable at a delay after a rising edge of clk_raw. The gate stays open
  // until the next rising edge, where ready falls.
  task automatic disable_at(input realtime delay, input realtime off);
    realtime fall;
    @(posedge clk_raw);
    #(delay) en = 1'b0;
    fall = $realtime;
    #1;
    check(clk_out === clk_raw, $sformatf("clk_out cut or started by en falling %0.1f ps after an edge", delay));
    @(posedge clk_raw);
    #1;
    check(ready === 1'b0, $sformatf("ready still high after the first edge past en (%0.1f ps)", delay));
    #(off - ($realtime - fall));
    check(clk_out === 1'b0 && ready === 1'b0, "outputs not low after the disable");
  endtask

  // Crystal lost a given time into a period: the amplitude drops to the noise
  // floor, amp_ok falls at once and the squarer rests high. ready falls when
  // amp_held does, the pulse in progress is not cut, and the envelope then
  // grows again from the floor.
  task automatic lose_crystal(input realtime delay);
    realtime loss;
    int pulses;
    @(posedge clk_raw);
    #(delay) model.amplitude = 0.0;
    loss = $realtime;
    #1;
    check(amp_ok === 1'b0 && clk_raw === 1'b1, "amp_ok high or the squarer not resting after the crystal was lost");
    #(model.AMP_HOLD_NS * 1.0e3 - 2.0);
    check(ready === 1'b1, "ready fell before amp_held with the clock stopped");
    #2;
    check(ready === 1'b0, $sformatf("ready still high %0.3f ns after the crystal was lost", ($realtime - loss) / 1.0e3));
    check(clk_out === 1'b1, "clk_out cut with the clock stopped");
    pulses = clk_out_pulses;
    await_ready("after the crystal was lost");
    check(clk_out_pulses == pulses + 1, "clk_out pulsed between the loss and ready");
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // disabled from power-up: the squarer parks and the outputs stay low
    en = 1'bx;
    #1000 en = 1'b0;
    #100000;
    check(clk_raw === 1'b0 && clk_out === 1'b0 && ready === 1'b0, "outputs not low while disabled");

    // start-up from the noise floor
    en = 1'b1;
    await_ready("after start-up");
    await_edges(16);
    check(clk_out_pulses >= 15, "clk_out does not follow clk_raw once ready");

    // amplitude lost: ready falls on the second edge, behind the synchroniser
    model.amplitude = model.amplitude / 4.0;
    #1;
    check(amp_ok === 1'b0, "amp_ok still high after the amplitude drop");
    await_edges(SYNC_EDGES - 1);
    check(ready === 1'b1, "ready fell ahead of the synchroniser");
    await_edges(1);
    #1;
    check(ready === 1'b0, "ready still high two edges after amp_ok fell");
    await_ready("after the amplitude returned");
    await_edges(16);

    // short disable in a high phase, re-enabled while the crystal still rings
    disable_at(200, 60000);
    check(xin_v >= model.THRESHOLD_V, "amplitude below threshold at the re-enable");
    en = 1'b1;
    await_ready("after a short disable");
    await_edges(16);

    // long disable in a low phase
    disable_at(model.HALF_PERIOD_PS + 200, 2.0e6);
    en = 1'b1;
    await_ready("after a long disable");
    await_edges(16);

    // disables across a whole period, up to 1 ps before a rising edge
    for (int step = 0; step < 16; step++) begin
      disable_at(1.0 + step * model.HALF_PERIOD_PS / 8.0, 100000);
      en = 1'b1;
      await_ready("after a disable");
      await_edges(16);
    end
    foreach (late_ps[index]) begin
      disable_at(2.0 * model.HALF_PERIOD_PS - late_ps[index], 100000);
      en = 1'b1;
      await_ready("after a disable just before an edge");
      await_edges(16);
    end

    // crystal lost in a high phase and in a low phase
    lose_crystal(1000.0);
    await_edges(16);
    lose_crystal(model.HALF_PERIOD_PS + 1000.0);
    await_edges(16);

    // final disable in a high phase: nothing more on clk_out once run ends
    disable_at(200, 1.0e6);
    check(clk_raw === 1'b0, "clk_raw not parked after the disable");

    $display("clk_out pulses checked: %0d", clk_out_pulses);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
