# Each corner is timed in a session of its own, because a session with several
# corners mixes their clock latencies.
set corner $::env(CORNER)
set results $::env(RESULTS_DIR)
set libraries $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set corner_libraries [dict create \
  slow {sg13g2_stdcell_slow_1p08V_125C.lib 1.08} \
  fast {sg13g2_stdcell_fast_1p32V_m40C.lib 1.32} \
  hot {sg13g2_stdcell_slow_1p35V_125C.lib 1.35}]
lassign [dict get $corner_libraries $corner] library supply

read_liberty $libraries/$library
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set output $::env(REPORTS_DIR)/celxo_ready_$corner
set report [open $output.rpt w]
puts $report "corner $corner"
puts $report "supply_v $supply"

# timing
puts $report "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $report "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay min_max -format full_clock_expanded -digits 3 > $output.paths.rpt
report_checks -path_delay min_max -to [get_pins clock_gate/GATE] -format full_clock_expanded -digits 3 \
  > $output.gating.rpt

# electrical rules
report_check_types -max_slew -max_capacitance -max_fanout -violators > $output.electrical.rpt
puts $report "slew_violations [sta::max_slew_violation_count]"
puts $report "capacitance_violations [sta::max_capacitance_violation_count]"
puts $report "fanout_violations [sta::max_fanout_violation_count]"

# Power with ready held high: clk_raw toggles at its SDC period (155.52 MHz)
# while en, run, amp_ok and amp_held stay put, so only the clock tree and clock pins switch.
set_power_activity -input_ports {amp_ok amp_held en run} -activity 0
report_power > $output.power.rpt
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
puts $report "total_power_w $total"
puts $report "leakage_power_w $leakage"

close $report
