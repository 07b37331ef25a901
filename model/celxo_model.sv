`timescale 1ps/1fs

module celxo_model #(
  // overtone arm of the crystal, given by the testbench from benches/crystal.spice
  parameter real R3_OHM = 0.0,
  parameter real L1_H = 0.0,
  parameter real C3_F = 0.0,
  parameter real TEMP_C = 27.0,

  // core across the pins, the model bench's fit at tt by default
  parameter real RE_Z_OHM = -112.7,
  parameter real RE_Z_PASSIVE_OHM = 19.2,
  parameter real IM_Z_OHM = -292.8,
  parameter real KNEE_A = 3.146e-3,
  parameter real ORDER = 2.14,
  parameter real XIN_PER_A_OHM = 98.3,

  // detector and enable, the model bench's figures at tt by default
  parameter real THRESHOLD_V = 0.183,
  parameter real WAKE_NS = 64.6,
  parameter real RUN_HOLD_NS = 18.3,
  parameter real DETECT_NS = 67.3,
  parameter real AMP_HOLD_NS = 28.0,

  // The squarer follows a sine above about 50 mV (squarer design notes). It is
  // not measured, because the detector's threshold lies well above it and holds
  // the clock back until then.
  parameter real SQUARER_MIN_V = 0.05,

  parameter real STEP_NS = 5.0
) (
  input  logic en,
  output logic clk_raw,
  output logic amp_ok,
  output logic amp_held,
  output logic run,
  output real  current_a,
  output real  xin_v
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.141592653589793;

  // thermal-noise amplitude of the motional current, the floor of the envelope
  localparam real NOISE_A = $sqrt(2.0 * BOLTZMANN * (TEMP_C + 273.15) / L1_H);

  // oscillation where the arm's reactance cancels the core's
  localparam real OMEGA = (-IM_Z_OHM + $sqrt(IM_Z_OHM * IM_Z_OHM + 4.0 * L1_H / C3_F)) / (2.0 * L1_H);
  localparam real HALF_PERIOD_PS = 1.0e12 * PI / OMEGA;

  initial if (R3_OHM <= 0.0 || L1_H <= 0.0 || C3_F <= 0.0)
    $fatal(1, "celxo_model: the crystal's R3_OHM, L1_H and C3_F must be given");

  real     amplitude = NOISE_A;
  logic    biased = 1'b0;
  logic    phase = 1'b0;

  // the conduction part of re z compresses as the core limits, the network's does not
  function automatic real re_z(input real a);
    return RE_Z_PASSIVE_OHM + (RE_Z_OHM - RE_Z_PASSIVE_OHM) / (1.0 + (a / KNEE_A) ** ORDER);
  endfunction

  // enable extender and bias wake-up; a later edge of en cancels a pending one
  int en_edges = 0;

  task automatic settle_enable(input int edge_count, input logic level);
    #((level ? WAKE_NS : RUN_HOLD_NS) * 1.0e3);
    if (en_edges == edge_count) begin
      if (level) biased = 1'b1;
      else run = 1'b0;
    end
  endtask

  always @(en) begin
    en_edges++;
    if (en) run = 1'b1;
    else biased = 1'b0;
    fork settle_enable(en_edges, en); join_none
  end

  // envelope: dA/dt = A (-Re Z(A) - R3) / (2 L1), the arm alone while the core is off
  always begin
    #(STEP_NS * 1.0e3);
    if (biased)
      amplitude = amplitude * $exp((-re_z(amplitude) - R3_OHM) * STEP_NS * 1.0e-9 / (2.0 * L1_H));
    else
      amplitude = amplitude * $exp(-R3_OHM * STEP_NS * 1.0e-9 / (2.0 * L1_H));
    if (amplitude < NOISE_A) amplitude = NOISE_A;
  end

  assign current_a = amplitude;
  assign xin_v = amplitude * XIN_PER_A_OHM;

  // amplitude-good after the detector's delay, low at once without run
  wire good = run && (xin_v >= THRESHOLD_V);

  int good_edges = 0;

  task automatic detect(input int edge_count);
    #(DETECT_NS * 1.0e3);
    if (good && good_edges == edge_count) amp_ok = 1'b1;
  endtask

  always @(good) begin
    good_edges++;
    if (good) fork detect(good_edges); join_none
    else amp_ok = 1'b0;
  end

  initial amp_ok = 1'b0;

  // amplitude hold: up with amp_ok, down once amp_ok has stayed low for the hold
  int amp_changes = 0;

  task automatic release_hold(input int change_count);
    #(AMP_HOLD_NS * 1.0e3);
    if (amp_changes == change_count) amp_held = 1'b0;
  endtask

  always @(amp_ok) begin
    amp_changes++;
    if (amp_ok) amp_held = 1'b1;
    else fork release_hold(amp_changes); join_none
  end

  initial amp_held = 1'b0;

  // squarer: follows xin once it swings, rests high with run and no swing, and
  // parks low without run
  wire swinging = run && (xin_v >= SQUARER_MIN_V);

  always begin
    wait (swinging);
    #(HALF_PERIOD_PS) phase = swinging;
    #(HALF_PERIOD_PS) phase = 1'b0;
  end

  assign clk_raw = run && (swinging ? phase : 1'b1);

endmodule
