current_design celxo_ready

create_clock -name clk_raw -period 6.43 [get_ports clk_raw]
set_clock_uncertainty 0.05 [get_clocks clk_raw]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# amp_ok and en are asynchronous. amp_ok enters the first synchroniser stage
# and en the second, so only their wires to those stages are bounded.
set_max_delay -ignore_clock_latency 2.0 -from [get_ports {amp_ok en}]
set_false_path -hold -from [get_ports {amp_ok en}]

# run clears every register and has no timing relation to clk_raw. It falls at
# least 14.3 ns after en, and by then the second stage has been low since the
# first edge after en fell, so ready and the gate's input are already low and
# stay low. It rises with en while amp_ok is still low (the comparator needs
# about 90 ns to assert it), so at the first edges every register takes its
# cleared value whether or not the clear has been released in time.
set_false_path -from [get_ports run]

# amp_held clears every register as run does, at least 20 ns after amp_ok
# falls. A running clk_raw has taken every register to its cleared value within
# two periods of that fall, so the clear changes nothing. It rises with amp_ok,
# when the synchroniser's second stage and the counter take zeros whatever the
# release, and the first stage is a synchroniser already.
set_false_path -from [get_ports amp_held]

set_output_delay 1.0 -clock clk_raw [get_ports ready]
