`timescale 1ps/1fs

module startup_tb;

  parameter real TEMP_C = 27.0;
  parameter real RE_Z_OHM = -112.7;
  parameter real RE_Z_PASSIVE_OHM = 19.2;
  parameter real IM_Z_OHM = -292.8;
  parameter real KNEE_A = 3.146e-3;
  parameter real ORDER = 2.14;
  parameter real XIN_PER_A_OHM = 98.3;
  parameter real THRESHOLD_V = 0.183;
  parameter real WAKE_NS = 64.6;
  parameter real RUN_HOLD_NS = 18.3;
  parameter real DETECT_NS = 67.3;
  parameter real AMP_HOLD_NS = 28.0;

  // overtone arm, from benches/crystal.spice
  parameter real CRYSTAL_R3_OHM = 0.0;
  parameter real CRYSTAL_L1_H = 0.0;
  parameter real CRYSTAL_C3_F = 0.0;

  // arm scaled in time by SCALE; SPAN_TAU above 0 records the envelope that long
  parameter real SCALE = 1.0;
  parameter real SPAN_TAU = 0.0;
  parameter real SAMPLE_NS = 5.0;
  parameter real LIMIT_TAU = 40.0;
  parameter real SETTLE_TAU = 10.0;

  localparam real R3_OHM = CRYSTAL_R3_OHM;
  localparam real L1_H = CRYSTAL_L1_H / SCALE;
  localparam real C3_F = CRYSTAL_C3_F * SCALE;
  localparam real TAU_PS = 1.0e12 * 2.0 * L1_H / R3_OHM;
  localparam real EN_PS = 5000.0;

  logic en = 1'b0;
  logic clk_raw, amp_ok, amp_held, clk_out, ready;
  real  current_a, xin_v;
  integer samples;

  celxo_model #(
    .R3_OHM(R3_OHM), .L1_H(L1_H), .C3_F(C3_F), .TEMP_C(TEMP_C),
    .RE_Z_OHM(RE_Z_OHM), .RE_Z_PASSIVE_OHM(RE_Z_PASSIVE_OHM),
    .IM_Z_OHM(IM_Z_OHM), .KNEE_A(KNEE_A), .ORDER(ORDER),
    .XIN_PER_A_OHM(XIN_PER_A_OHM), .THRESHOLD_V(THRESHOLD_V), .WAKE_NS(WAKE_NS),
    .RUN_HOLD_NS(RUN_HOLD_NS), .DETECT_NS(DETECT_NS), .AMP_HOLD_NS(AMP_HOLD_NS)
  ) model (.en, .clk_raw, .amp_ok, .amp_held, .current_a, .xin_v);

  celxo_ready ready_logic (.clk_raw, .amp_ok, .amp_held, .en, .run(model.run), .clk_out, .ready);

  initial begin
    $display("tau_us = %0.6f", TAU_PS * 1.0e-6);
    $display("noise_a = %0.6e", current_a);
    #(EN_PS) en = 1'b1;
  end

  always @(posedge amp_ok) $display("amp_ok_tau = %0.5f", ($realtime - EN_PS) / TAU_PS);
  always @(posedge ready) $display("ready_tau = %0.5f", ($realtime - EN_PS) / TAU_PS);

  // envelope record, sampled between the model's own steps
  initial if (SPAN_TAU > 0.0) begin
    samples = $fopen("model_envelope.txt", "w");
    $fwrite(samples, "time_tau current_a xin_v\n");
    #(EN_PS + 0.5 * SAMPLE_NS * 1.0e3);
    while ($realtime < EN_PS + SPAN_TAU * TAU_PS) begin
      $fwrite(samples, "%0.6f %0.6e %0.6e\n", ($realtime - EN_PS) / TAU_PS, current_a, xin_v);
      #(SAMPLE_NS * 1.0e3);
    end
    $fclose(samples);
    $finish;
  end

  // start-up to ready, then the steady amplitude; the limit is a count of tau,
  // so a dead core still ends
  initial if (SPAN_TAU <= 0.0) begin
    #(EN_PS);
    fork
      @(posedge ready);
      #(LIMIT_TAU * TAU_PS);
    join_any
    disable fork;
    if (!ready) begin
      $display("no ready within %0.1f tau", LIMIT_TAU);
      $display("startup_tau = %0.4f", LIMIT_TAU);
      $finish;
    end
    $display("startup_tau = %0.4f", ($realtime - EN_PS) / TAU_PS);
    $display("ready_xin_v = %0.4f", xin_v);
    #(SETTLE_TAU * TAU_PS);
    $display("steady_a = %0.6e", current_a);
    $display("steady_xin_v = %0.4f", xin_v);
    $finish;
  end

endmodule
