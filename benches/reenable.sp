celxo reenable: enable into a crystal still ringing after a long disable
.include cells/celxo.spice
.include cells/celxo_analog.spice
.include cells/celxo_wires.spice
.include cells/celxo_logic_load.spice
.include benches/crystal.spice

* After 60 us off the overtone has rung down by exp(-60u/tau) from its steady
* motional current. The off macro adds almost no loss, so the crystal is preset
* at that level and the macro is held off for 300 ns, long enough for every node
* to reach its power-down state, before en rises. A 60 us transient at the
* 20 ps step the clock needs would take hours.
.param isteady=3.5m toff=60u ipreset={isteady*exp(-toff/xtal_tau)} ton=300n
.csparam supply={vdd}
.csparam ton={ton}
.csparam tau={xtal_tau}

vdd vdd 0 {vdd}
ilogic vdd 0 50u

.model ready_logic d_cosim simulation="$ROOT/build/cosim/celxo_ready_cosim.so"
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=5p fall_delay=5p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=30p t_fall=30p input_load=1f

* enable from a kit buffer
ven en_src 0 pwl(0 0 {ton} 0 {ton+0.1n} {vdd})
xen_buf en en_src vdd 0 sg13g2_buf_1

xdut vdd 0 en xin xout clk_out ready celxo

xcrystal xin xout crystal ipreset={ipreset}
cpad_xin xin 0 1p
cpad_xout xout 0 1p
cload clk_out 0 2p

.control
save xin xout clk_out ready en amp_ok l.xcrystal.lot#branch xdut.clk_raw xdut.amp_ok
tran 20p 1.6u uic

let imot = l.xcrystal.lot#branch
meas tran ienv_off max imot from=0.1u to=0.3u
meas tran ienv_late max imot from=1.4u to=1.6u
let envelope_gain = ienv_late/ienv_off
echo "envelope_gain = $&envelope_gain"

let tready = 0
let tfirst_rise = 0
let tfirst_fall = 0
meas tran tready when v(ready)=0.5*supply rise=1 td=20n
let ready_ns = (tready - ton)*1e9
echo "ready_after_enable_ns = $&ready_ns"

* the first gated pulse must be whole
meas tran tfirst_rise when v(clk_out)=0.5*supply rise=1 td=20n
meas tran tfirst_fall when v(clk_out)=0.5*supply fall=1 from=$&tfirst_rise
let first_high_ns = (tfirst_fall - tfirst_rise)*1e9
echo "first_high_ns = $&first_high_ns"

* amp_ok must not be high before the core is back up
meas tran tamp when v(xdut.amp_ok)=0.5*supply rise=1 td=20n
let amp_after_enable_ns = (tamp - ton)*1e9
echo "amp_after_enable_ns = $&amp_after_enable_ns"

let tclk1 = 0
let tclk2 = 0
meas tran tclk1 when v(clk_out)=0.5*supply rise=5
meas tran tclk2 when v(clk_out)=0.5*supply rise=45
let freq_mhz = 40/(tclk2 - tclk1)/1e6
echo "freq_mhz = $&freq_mhz"
.endc
.end
