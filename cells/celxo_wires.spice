* estimated wire loads of the schematic macro, dropped block by block once drawn

.subckt celxo_wires vdd vss xin xout clk_raw amp_ok amp_held

* crystal pins: routing from the drawn core to the pads
cxin xin vss 0.15p
cxout xout vss 0.15p

cclk clk_raw vss 0.03p
camp amp_ok vss 0.02p
camp_held amp_held vss 0.02p

.ends celxo_wires
