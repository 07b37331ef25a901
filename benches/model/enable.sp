celxo model: bias wake-up from power-down and the enable extender's hold
.include header.spice
.include cells.spice
.include cells/celxo_analog.spice
.include cells/celxo_wires.spice
.include benches/crystal.spice

* The wakeup bench's case from power-down, shortened: the core current within 5%
* of its mean 200 to 230 ns after en rises, then en falls and run follows after
* the enable extender's hold.
.csparam supply={vdd}
vdd vdd 0 {vdd}
vcore vdd vdd_core 0

ven en_src 0 pwl(0 0 20n 0 20.1n {vdd} 250n {vdd} 250.1n 0)
xen_buf en en_src vdd 0 sg13g2_buf_1

xdut vdd vdd_core vdd 0 en xin xout clk_raw amp_ok amp_held run celxo_analog

* crystal at rest and board pads
xcrystal xin xout crystal
cpad_xin xin 0 1p
cpad_xout xout 0 1p

* ready logic inputs as loads
xclk_load clk_load_q clk_raw vdd vdd 0 sg13g2_lgcp_1
xamp_load amp_load_q amp_load_qn clk_raw amp_ok vdd vdd 0 sg13g2_dfrbp_1
xclear_load clear_load run amp_held vdd 0 sg13g2_and2_1

.control
save en vcore#branch run
tran 0.25n 285n
let icore = vcore#branch
meas tran t_on when v(en)=0.5*supply rise=1
meas tran icore_final avg icore from=220n to=250n
let band = abs(icore - icore_final) - 0.05*abs(icore_final)
meas tran t_settle when band=0 cross=last from=20n to=250n
let wake_ns = 1e9*(t_settle - t_on)
echo "wake_ns = $&wake_ns"

meas tran t_off when v(en)=0.5*supply fall=1
meas tran t_run when v(run)=0.5*supply fall=1 from=250n
let run_hold_ns = 1e9*(t_run - t_off)
echo "run_hold_ns = $&run_hold_ns"
.endc
.end
