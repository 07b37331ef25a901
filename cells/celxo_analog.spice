* celxo analog macro: enable extender, core, bias, squarer, amplitude detector and
* amplitude hold
* every block runs on run, which falls about 15 ns after en; the core and the bias have rails of their own

.subckt celxo_analog vdd vdd_core vdd_bias vss en xin xout clk_raw amp_ok amp_held run
xenable vdd vss en run celxo_enable
xcore vdd_core vss xin xout vbn run wake celxo_core
xbias vdd_bias vss run vbn wake ibias_pk ibias_cmp celxo_bias
xsquarer vdd vss run xin clk_raw celxo_squarer
xpeak vdd vss run xin ibias_pk hold ref celxo_peak
xcomparator vdd vss run hold ref ibias_cmp amp_ok celxo_comparator
xhold vdd vss amp_ok amp_held celxo_amplitude_hold
xwires vdd vss xin xout clk_raw amp_ok amp_held celxo_wires
.ends celxo_analog
