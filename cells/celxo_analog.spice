* celxo analog macro: core, bias, squarer and amplitude detector
* en is the run output of the ready logic; the core has a supply rail of its own

.subckt celxo_analog vdd vdd_core vss en xin xout clk_raw amp_ok
xcore vdd_core vss xin xout vbn en wake celxo_core
xbias vdd vss en vbn wake ibias_sq ibias_pk ibias_cmp celxo_bias
xsquarer vdd vss en xin ibias_sq clk_raw celxo_squarer
xpeak vdd vss en xin ibias_pk hold ref celxo_peak
xcomparator vdd vss en hold ref ibias_cmp amp_ok celxo_comparator
xwires vdd vss xin xout vbn wake clk_raw amp_ok celxo_wires
.ends celxo_analog
