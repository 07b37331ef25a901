* pins of the synthesised ready logic on clk_raw, amp_ok, amp_held, en and run
* (Yosys read_slang, kit Liberty): ten sg13g2_dfrbpq_1 with their clears on the
* and of run and amp_held, the and that takes en into the synchroniser's second
* stage, and the clock gate sg13g2_lgcp_1, whose output is the gated clock before
* the output buffer

.subckt celxo_logic_load vdd vss clk_raw amp_ok amp_held en run gate clk_gated
xclear_and clear run amp_held vdd vss sg13g2_and2_1
xsync0 sync0 clk_raw amp_ok clear vdd vss sg13g2_dfrbpq_1
xsync_and sync_d sync0 en vdd vss sg13g2_and2_1
xflop1 flop1 clk_raw sync_d clear vdd vss sg13g2_dfrbpq_1
xflop2 flop2 clk_raw vss clear vdd vss sg13g2_dfrbpq_1
xflop3 flop3 clk_raw vss clear vdd vss sg13g2_dfrbpq_1
xflop4 flop4 clk_raw vss clear vdd vss sg13g2_dfrbpq_1
xflop5 flop5 clk_raw vss clear vdd vss sg13g2_dfrbpq_1
xflop6 flop6 clk_raw vss clear vdd vss sg13g2_dfrbpq_1
xflop7 flop7 clk_raw vss clear vdd vss sg13g2_dfrbpq_1
xflop8 flop8 clk_raw vss clear vdd vss sg13g2_dfrbpq_1
xflop9 flop9 clk_raw vss clear vdd vss sg13g2_dfrbpq_1
xclock_gate clk_gated clk_raw gate vdd vss sg13g2_lgcp_1
.ends celxo_logic_load

* Reduced clock load for the long whole-circuit transient. The clock pin of
* sg13g2_dfrbpq_1 is an sg13g2_inv_1 whose output drives another inv_1 and four
* transmission-gate gates, about one sg13g2_inv_2. Each flop is stood in for by
* that pair of kit cells, a tenth of the devices; the duty bench compares the two.
* The nine stand-ins' clear pins are a capacitor on the clear, 5.1 fF each from
* the Liberty view.
.subckt celxo_logic_load_reduced vdd vss clk_raw amp_ok amp_held en run gate clk_gated
xclear_and clear run amp_held vdd vss sg13g2_and2_1
xsync0 sync0 clk_raw amp_ok clear vdd vss sg13g2_dfrbpq_1
xsync_and sync_d sync0 en vdd vss sg13g2_and2_1
cclears clear vss 46f
xclkneg1 clkneg1 clk_raw vdd vss sg13g2_inv_1
xclkpos1 clkpos1 clkneg1 vdd vss sg13g2_inv_2
xclkneg2 clkneg2 clk_raw vdd vss sg13g2_inv_1
xclkpos2 clkpos2 clkneg2 vdd vss sg13g2_inv_2
xclkneg3 clkneg3 clk_raw vdd vss sg13g2_inv_1
xclkpos3 clkpos3 clkneg3 vdd vss sg13g2_inv_2
xclkneg4 clkneg4 clk_raw vdd vss sg13g2_inv_1
xclkpos4 clkpos4 clkneg4 vdd vss sg13g2_inv_2
xclkneg5 clkneg5 clk_raw vdd vss sg13g2_inv_1
xclkpos5 clkpos5 clkneg5 vdd vss sg13g2_inv_2
xclkneg6 clkneg6 clk_raw vdd vss sg13g2_inv_1
xclkpos6 clkpos6 clkneg6 vdd vss sg13g2_inv_2
xclkneg7 clkneg7 clk_raw vdd vss sg13g2_inv_1
xclkpos7 clkpos7 clkneg7 vdd vss sg13g2_inv_2
xclkneg8 clkneg8 clk_raw vdd vss sg13g2_inv_1
xclkpos8 clkpos8 clkneg8 vdd vss sg13g2_inv_2
xclkneg9 clkneg9 clk_raw vdd vss sg13g2_inv_1
xclkpos9 clkpos9 clkneg9 vdd vss sg13g2_inv_2
xclock_gate clk_gated clk_raw gate vdd vss sg13g2_lgcp_1
.ends celxo_logic_load_reduced
