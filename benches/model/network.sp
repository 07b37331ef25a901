celxo model: the network around the core's conduction, pin and output responses
.include header.spice
.include cells.spice
.include cells/celxo_analog.spice
.include cells/celxo_wires.spice
.include benches/crystal.spice
.include conduction.spice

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

* motional current across the pins, and the core's conduction current into xout
iac xin xout dc 0 ac 1
iout 0 xout dc 0 ac 0

* Takes back the core's small-signal conduction current into xout, with the
* slopes of the dc surface at rest. The pins and the gate are
* copied through high-pass filters far below the overtone, so the source has no
* dc part and cannot move the operating point, and the core's capacitances stay.
exin copy_xin 0 xin 0 1
egn copy_gn 0 xdut.xcore.gn 0 1
exout copy_xout 0 xout 0 1
cac_xin copy_xin ac_xin 1
cac_gn copy_gn ac_gn 1
cac_xout copy_xout ac_xout 1
rac_xin ac_xin 0 1k
rac_gn ac_gn 0 1k
rac_xout ac_xout 0 1k
bconduction 0 xout i = (slope_xin * v(ac_xin) + slope_gn * v(ac_gn) + slope_xout * v(ac_xout))

.control
save xin xout xdut.xcore.gn
set numdgt = 7

* pins at the overtone, then xout at the overtone and its 2nd and 3rd harmonics
ac lin 1 155.52e6 155.52e6
let xin_re = real(v(xin))
let xin_im = imag(v(xin))
let xout_re = real(v(xout))
let xout_im = imag(v(xout))
let gn_re = real(v(xdut.xcore.gn))
let gn_im = imag(v(xdut.xcore.gn))
echo "response pins 1 xin = $&xin_re $&xin_im xout = $&xout_re $&xout_im gn = $&gn_re $&gn_im"

alter iac acmag = 0
alter iout acmag = 1
foreach harmonic 1 2 3
  let frequency = $harmonic * 155.52e6
  set frequency = "$&frequency"
  ac lin 1 $frequency $frequency
  let xin_re = real(v(xin))
  let xin_im = imag(v(xin))
  let xout_re = real(v(xout))
  let xout_im = imag(v(xout))
  let gn_re = real(v(xdut.xcore.gn))
  let gn_im = imag(v(xdut.xcore.gn))
  echo "response output $harmonic xin = $&xin_re $&xin_im xout = $&xout_re $&xout_im gn = $&gn_re $&gn_im"
end
.endc
.end
