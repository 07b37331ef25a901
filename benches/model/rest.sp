celxo model: core at rest, impedance across the pins
.include header.spice
.include cells.spice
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

* motional current of the overtone, into xout and out of xin
iac xin xout dc 0 ac 1

.control
save xin xout xdut.xcore.gn xdut.vbn
set numdgt = 7

* operating point
op
let xin_q = v(xin)
let xout_q = v(xout)
let gn_q = v(xdut.xcore.gn)
let vbn_q = v(xdut.vbn)
echo "xin_q_v = $&xin_q"
echo "xout_q_v = $&xout_q"
echo "gn_q_v = $&gn_q"
echo "vbn_q_v = $&vbn_q"

* impedance, pin ratio and gate divider at the overtone
ac lin 1 155.52e6 155.52e6
let z = v(xout) - v(xin)
let ratio = v(xout)/v(xin)
let divider = v(xdut.xcore.gn)/v(xin)
let re_z = real(z)
let im_z = imag(z)
let xin_per_a = mag(v(xin))
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
let divider_re = real(divider)
let divider_im = imag(divider)
echo "re_z_ohm = $&re_z"
echo "im_z_ohm = $&im_z"
echo "xin_per_a_ohm = $&xin_per_a"
echo "ratio_re = $&ratio_re"
echo "ratio_im = $&ratio_im"
echo "divider_re = $&divider_re"
echo "divider_im = $&divider_im"

.endc
.end
