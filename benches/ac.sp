celxo ac: impedance across the crystal pins, motional arms removed
.include cells/celxo_analog.spice
.include cells/celxo_wires.spice
.include benches/crystal.spice

vdd vdd 0 {vdd}
vcore vdd vdd_core 0

* enable from a kit buffer
ven en_src 0 {vdd}
xen_buf en en_src vdd 0 sg13g2_buf_1

xdut vdd vdd_core vdd 0 en xin xout clk_raw amp_ok amp_held run celxo_analog

* crystal shunt capacitance and board pads
xcrystal xin xout crystal_static
cpad_xin xin 0 1p
cpad_xout xout 0 1p

* ready logic inputs as loads
xclk_load clk_load_q clk_raw vdd vdd 0 sg13g2_lgcp_1
xamp_load amp_load_q amp_load_qn clk_raw amp_ok vdd vdd 0 sg13g2_dfrbp_1
xclear_load clear_load run amp_held vdd 0 sg13g2_and2_1

* test current into xout, out of xin
iac xin xout dc 0 ac 1

.control
save xin xout vdd#branch vcore#branch
op
let idd_ma = -1000*vdd#branch
let core_ma = 1000*vcore#branch
echo "idd_ma = $&idd_ma"
echo "core_ma = $&core_ma"

ac lin 1121 20e6 300e6
let zr = real(v(xout) - v(xin))
meas ac zot find zr at=155.52e6
meas ac zfund min zr from=40e6 to=62e6
meas ac zfifth find zr at=259.2e6
echo "re_z_ot_ohm = $&zot"
echo "re_z_fund_min_ohm = $&zfund"
echo "re_z_fifth_ohm = $&zfifth"
.endc
.end
