celxo noise: small-signal noise of the macro at rest, across the crystal pins and into the squarer
.include cells/celxo_analog.spice
.include cells/celxo_wires.spice
.include benches/crystal.spice

* steady amplitude at xin for the phase-noise and jitter figures: the least of
* the five corners (running, ff_cold, drawn core), so the slope is the least
.param xin_amp=0.2872
.csparam xin_amp={xin_amp}
.csparam xtal_l1={xtal_l1}
.csparam xtal_r3={xtal_r3}
.csparam xtal_f3={xtal_f3}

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

* test current into xout, out of xin, where the motional arm would carry it
iac xin xout dc 0 ac 1

* A poly resistor of each kind on its own, fed by a test current, must show
* 4 k T R in .noise before the macro's figures are trusted.
xrppd_check rppd_node 0 0 rppd w=1e-6 l=10e-6 m=1 b=0
irppd_check 0 rppd_node dc 0 ac 1
xrhigh_check rhigh_node 0 0 rhigh w=0.5e-6 l=14e-6 m=1 b=0
irhigh_check 0 rhigh_node dc 0 ac 1

* junction temperature for 4 k T
btemp kelvin_node 0 v = temper + 273.15
rtemp kelvin_node 0 1meg

.control
set numdgt = 6
op
let kelvin = v(kelvin_node)
echo "kelvin = $&kelvin"
echo "xin_amp_v = $&xin_amp"
echo "xtal_l1 = $&xtal_l1"
echo "xtal_r3 = $&xtal_r3"
echo "xtal_f3 = $&xtal_f3"

* transfers at the overtone
ac lin 1 155.52e6 155.52e6
let z_pins = v(xout) - v(xin)
let re_z_ohm = real(z_pins)
let im_z_ohm = imag(z_pins)
let xin_per_a_ohm = mag(v(xin))
let squarer_gain = mag(v(xdut.xsquarer.b))/mag(v(xin))
let rppd_ohm = real(v(rppd_node))
let rhigh_ohm = real(v(rhigh_node))
echo "re_z_ohm = $&re_z_ohm"
echo "im_z_ohm = $&im_z_ohm"
echo "xin_per_a_ohm = $&xin_per_a_ohm"
echo "squarer_gain = $&squarer_gain"
echo "rppd_ohm = $&rppd_ohm"
echo "rhigh_ohm = $&rhigh_ohm"

* poly resistors alone; each noise analysis makes two plots, so the spectra
* are noise1, noise3, noise5 and noise7
noise v(rppd_node) irppd_check lin 3 155.50e6 155.54e6
let rppd_nv = 1e9*noise1.onoise_spectrum[1]
echo "rppd_nv = $&rppd_nv"
noise v(rhigh_node) irhigh_check lin 3 155.50e6 155.54e6
let rhigh_nv = 1e9*noise3.onoise_spectrum[1]
echo "rhigh_nv = $&rhigh_nv"

* open-circuit noise across the pins, and its share from the core's rs, rbp and rbn
noise v(xout,xin) iac lin 3 155.50e6 155.54e6 1
let pins_nv = 1e9*noise5.onoise_spectrum[1]
echo "pins_nv = $&pins_nv"
setplot noise5
set filetype = ascii
write pins_noise.raw

* noise at xin, the floor far from the carrier
noise v(xin) iac lin 3 155.50e6 155.54e6
let xin_nv = 1e9*noise7.onoise_spectrum[1]
echo "xin_nv = $&xin_nv"

* noise at the squarer's first inverter, integrated over its whole band and
* over the part above 10 MHz, which moves edges less than 16 cycles apart
noise v(xdut.xsquarer.b) iac dec 20 1e5 5e10
let squarer_uv = 1e6*noise10.onoise_total
echo "squarer_uv = $&squarer_uv"
noise v(xdut.xsquarer.b) iac dec 20 1e7 5e10
let squarer_fast_uv = 1e6*noise12.onoise_total
echo "squarer_fast_uv = $&squarer_fast_uv"
.endc
.end
