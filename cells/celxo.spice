* celxo top for the whole-circuit transient: the analog macro, the ready logic
* in Verilator through d_cosim, and the kit buffer on clk_out

.subckt celxo vdd vss en xin xout clk_out ready
xanalog vdd vdd vdd vss en xin xout clk_raw amp_ok amp_held run celxo_analog

* ready logic
alogic_in [clk_raw amp_ok amp_held en run] [clk_raw_d amp_ok_d amp_held_d en_d run_d] logic_in
acosim [clk_raw_d amp_ok_d amp_held_d en_d run_d] [clk_gated_d ready_d] ready_logic
alogic_out [clk_gated_d ready_d] [clk_gated ready_a] logic_out

* gate-level loads the logic puts on its inputs; the logic itself runs in
* Verilator, so the gate of this copy is held closed
xlogic_load vdd vss clk_raw amp_ok amp_held en run vss load_gated celxo_logic_load_reduced

* output drivers
xready_buf ready ready_a vdd vss sg13g2_buf_1
xclk_buf clk_out clk_gated vdd vss sg13g2_buf_8
.ends celxo
