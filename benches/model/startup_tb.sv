`timescale 1ps/1fs

module startup_tb;

  parameter real TEMP_C = 27.0;
  parameter real RE_Z_OHM = -112.6;
  parameter real RE_Z_PASSIVE_OHM = 19.2;
  parameter real IM_Z_OHM = -292.8;
  parameter real KNEE_A = 3.146e-3;
  parameter real ORDER = 2.14;
  parameter real XIN_PER_A_OHM = 98.2;
  parameter real THRESHOLD_V = 0.154;
  parameter real WAKE_NS = 90.0;
  parameter real LIMIT_TAU = 40.0;
  parameter real SETTLE_TAU = 10.0;

  localparam real R3_OHM = 25.0;
  localparam real L1_H = 1.4961314e-3;
  localparam real C3_F = 0.7e-15;
  localparam real TAU_PS = 1.0e12 * 2.0 * L1_H / R3_OHM;

  logic en = 1'b0;
  logic clk_raw, amp_ok, clk_out, ready;
  real  current_a, xin_v;
  real  ready_tau;

  celxo_model #(
    .R3_OHM(R3_OHM), .L1_H(L1_H), .C3_F(C3_F), .TEMP_C(TEMP_C),
    .RE_Z_OHM(RE_Z_OHM), .RE_Z_PASSIVE_OHM(RE_Z_PASSIVE_OHM),
    .IM_Z_OHM(IM_Z_OHM), .KNEE_A(KNEE_A), .ORDER(ORDER),
    .XIN_PER_A_OHM(XIN_PER_A_OHM), .THRESHOLD_V(THRESHOLD_V), .WAKE_NS(WAKE_NS)
  ) model (.en, .clk_raw, .amp_ok, .current_a, .xin_v);

  celxo_ready ready_logic (.clk_raw, .amp_ok, .en, .clk_out, .ready);

  // en from the noise floor; the limit is a count of tau, so a dead core still ends
  initial begin
    $display("noise_a = %0.4e", current_a);
    #1000 en = 1'b1;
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
    ready_tau = ($realtime - 1000) / TAU_PS;
    $display("startup_tau = %0.4f", ready_tau);
    $display("ready_xin_v = %0.4f", xin_v);
    #(SETTLE_TAU * TAU_PS);
    $display("steady_a = %0.6e", current_a);
    $display("steady_xin_v = %0.4f", xin_v);
    $finish;
  end

endmodule
