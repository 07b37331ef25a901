current_design celxo_ready

create_clock -name clk_raw -period 6.43 [get_ports clk_raw]
set_clock_uncertainty 0.05 [get_clocks clk_raw]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# amp_ok is asynchronous and enters the two-stage synchroniser, so only its
# wire to the first stage is bounded
set_max_delay -ignore_clock_latency 2.0 -from [get_ports amp_ok]
set_false_path -hold -from [get_ports amp_ok]

# en clears the registers at any time, and is released only while the parked
# squarer holds clk_raw low, so neither edge has a timing relation to clk_raw
set_false_path -from [get_ports en]

set_output_delay 1.0 -clock clk_raw [get_ports ready]
