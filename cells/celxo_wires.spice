* estimated wire loads of the schematic macro, dropped block by block once drawn

.subckt celxo_wires vdd vss xin xout clk_raw amp_ok

* crystal pins: routing to the pads, plus the bottom plate of co on xin
cxin xin vss 0.2p
cxout xout vss 0.15p

* coupling between the pin routes, kept apart and shielded
cxx xin xout 0.05p

* control nets
cclk clk_raw vss 0.03p
camp amp_ok vss 0.02p

.ends celxo_wires
