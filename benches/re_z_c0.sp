celxo re_z_c0: Re(Z) across the crystal pins at 155.52 MHz against the crystal's shunt capacitance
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
set wr_singlescale
set appendwrite

* one line a step: the shunt capacitance in pF, then Re(Z) in ohm
foreach c0_tenths 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  alterparam xtal_c0 = {$c0_tenths * 1e-13}
  reset
  ac lin 1 155.52e6 155.52e6
  let re_z = real(v(xout) - v(xin))
  let c0_pf = $c0_tenths / 10 + 0 * re_z
  wrdata re_z_c0.dat c0_pf re_z
  echo "re_z_c0_$c0_tenths = $&re_z"
end
.endc
.end
