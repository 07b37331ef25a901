celxo re_z_sweep: Re(Z) across the crystal pins from 20 to 300 MHz, written for the datasheet
.include cells/celxo_analog.spice
.include cells/celxo_wires.spice
.include benches/crystal.spice

vdd vdd 0 {vdd}
vcore vdd vdd_core 0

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

iac xin xout dc 0 ac 1

.control
save xin xout
ac lin 1121 20e6 300e6
let re_z = real(v(xout) - v(xin))
meas ac zot find re_z at=155.52e6
meas ac zfifth find re_z at=259.2e6
echo "re_z_ot_ohm = $&zot"
echo "re_z_fifth_ohm = $&zfifth"

* the plot script takes the file from the run folder
set wr_singlescale
set wr_vecnames
wrdata re_z_sweep.dat re_z
.endc
.end
