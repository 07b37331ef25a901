* celxo analog macro: enable extender, core, bias, squarer and amplitude detector
* every block runs on run, which falls about 15 ns after en; the core and the bias have rails of their own

.subckt celxo_analog vdd vdd_core vdd_bias vss en xin xout clk_raw amp_ok
xenable vdd vss en run celxo_enable
xcore vdd_core vss xin xout vbn run wake celxo_core
xbias vdd_bias vss run vbn wake ibias_pk ibias_cmp celxo_bias
xsquarer vdd vss run xin clk_raw celxo_squarer
xpeak vdd vss run xin ibias_pk hold ref celxo_peak
xcomparator vdd vss run hold ref ibias_cmp amp_ok celxo_comparator
xwires vdd vss xin xout clk_raw amp_ok celxo_wires
.ends celxo_analog
