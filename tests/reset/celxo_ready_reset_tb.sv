`timescale 1ps/1ps

// One power-up of the logic, with en low or already high while the power-on
// clear of the enable extender holds run low.
module celxo_ready_reset_case #(
  parameter bit EN_HIGH = 1'b0
) (
  output int unknown,
  output int pulses,
  output int ready_rises,
  output bit done
);

  localparam int HALF = 3215;
  localparam int RUN_HOLD = 15000;
  localparam int AMP_HOLD = 22000;
  localparam int READY_EDGES = 130;

  logic clk_raw, amp_ok, amp_held, en, run;
  wire  clk_out, ready;
  bit   defined = 1'b0;
  bit   swinging = 1'b0;

  initial begin
    unknown = 0;
    pulses = 0;
    ready_rises = 0;
    done = 1'b0;
  end

  celxo_ready dut (.*);

  task automatic sample(input string when);
    if ($isunknown(clk_out) || $isunknown(ready)) begin
      unknown++;
      $display("en %s at power-up: unknown at %0t ps, %s: clk_out %b, ready %b",
               EN_HIGH ? "high" : "low", $time, when, clk_out, ready);
    end
  endtask

  // from the defined point on, every change of an output is checked
  always @(clk_out or ready) if (defined) sample("output changed");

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
    amp_held = 1'bx;
    en = 1'bx;
    run = 1'bx;
    #(4 * HALF);

    // run low and the squarer parked: after the enable extender's hold with en
    // low, or at once with en high, from the extender's power-on clear. amp_ok
    // and amp_held stay unknown while run is low, which the logic must ignore.
    if (EN_HIGH) begin
      en = 1'b1;
      run = 1'b0;
    end else begin
      en = 1'b0;
      #RUN_HOLD run = 1'b0;
    end
    #10;
    defined = 1'b1;
    sample("defined point");
    #20000;

    // run rises with en, or when the supply is in range; amp_ok has been held
    // low while run was low, and amp_held with it. The squarer rests high until
    // the crystal swings.
    amp_ok = 1'b0;
    amp_held = 1'b0;
    en = 1'b1;
    #50 run = 1'b1;
    #300 clk_raw = 1'b1;
    #100000 swinging = 1'b1;

    // amp_ok rises between edges, amp_held just after it, then the whole count
    // to ready
    repeat (20) @(posedge clk_raw);
    #1200 amp_ok = 1'b1;
    #200 amp_held = 1'b1;
    repeat (READY_EDGES + 20) @(posedge clk_raw);

    // disable 0.2 ns into a high phase; run holds the squarer on, then it parks,
    // the comparator pulls amp_ok low and amp_held follows after its hold
    #200 en = 1'b0;
    #RUN_HOLD run = 1'b0;
    amp_ok = 1'b0;
    swinging = 1'b0;
    #AMP_HOLD amp_held = 1'b0;
    #50000;
    sample("parked");
    done = 1'b1;
  end

endmodule

module celxo_ready_reset_tb;

  int  unknown_low, unknown_high;
  int  pulses_low, pulses_high;
  int  rises_low, rises_high;
  bit  done_low, done_high;

  celxo_ready_reset_case #(.EN_HIGH(1'b0)) en_low (unknown_low, pulses_low, rises_low, done_low);
  celxo_ready_reset_case #(.EN_HIGH(1'b1)) en_high (unknown_high, pulses_high, rises_high, done_high);

  initial begin
    wait (done_low && done_high);
    $display("en low at power-up: ready rose %0d times, %0d clk_out pulses, %0d unknown",
             rises_low, pulses_low, unknown_low);
    $display("en high at power-up: ready rose %0d times, %0d clk_out pulses, %0d unknown",
             rises_high, pulses_high, unknown_high);
    if (rises_low == 0 || pulses_low == 0 || rises_high == 0 || pulses_high == 0) begin
      $display("no ready cycle in one of the power-ups");
      $finish;
    end
    $display("unknown_outputs = %0d", unknown_low + unknown_high);
    $finish;
  end

endmodule
