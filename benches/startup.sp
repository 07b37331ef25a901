celxo startup: whole circuit from the thermal-noise amplitude to ready, crystal scaled in time
.include cells/celxo.spice
.include cells/celxo_analog.spice
.include cells/celxo_wires.spice
.include cells/celxo_logic_load.spice
.include benches/crystal.spice

* Both motional arms have l1 divided and c multiplied by scale, so the
* frequencies stay and tau falls by scale. Each arm starts at its thermal-noise
* current sqrt(2 k T / l1) for the scaled l1, which is sqrt(scale) above the real
* crystal's. The run covers span scaled tau after en rises.
.param scale=150 span=7 ton=5n
* --at span=N reaches the run length only where {span} is written out
.param span_tau={span}
.param kelvin=300.15 ipreset={sqrt(2*1.380649e-23*kelvin*scale/xtal_l1)}
.csparam scale={scale}
.csparam tau={xtal_tau/scale}
.csparam tstop={ton + span_tau*xtal_tau/scale}
.csparam supply={vdd}
.csparam xtal_l1={xtal_l1}

vdd vdd 0 {vdd}
ilogic vdd 0 116u

* ready logic through Verilator, bridges set for a 155 MHz clock
.model ready_logic d_cosim simulation="$ROOT/build/cosim/celxo_ready_cosim.so"
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=5p fall_delay=5p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=30p t_fall=30p input_load=1f

* enable from a kit buffer
ven en_src 0 pwl(0 0 {ton} 0 {ton+0.1n} {vdd})
xen_buf en en_src vdd 0 sg13g2_buf_1

xdut vdd 0 en xin xout clk_out ready celxo

xcrystal xin xout crystal_scaled ipreset={ipreset} scale={scale}
cpad_xin xin 0 1p
cpad_xout xout 0 1p
cload clk_out 0 2p

* junction temperature for the noise preset
btemp kelvin_node 0 v = temper + 273.15
rtemp kelvin_node 0 1meg

.control
save xin xout en ready clk_out vdd#branch l.xcrystal.lot#branch xdut.amp_ok kelvin_node
set wr_singlescale
set wr_vecnames
set numdgt = 8

* The preset must be known before the transient, so a first op reads the
* temperature and the deck is parsed again with it.
op
let kelvin_now = v(kelvin_node)
alterparam kelvin = $&kelvin_now
reset

echo "scale = $&scale"
let tau_us = tau*1e6
echo "tau_us = $&tau_us"
let ipreset_na = 1e9*sqrt(2*1.380649e-23*kelvin_now*scale/xtal_l1)
echo "ipreset_na = $&ipreset_na"
echo "kelvin = $&kelvin_now"

tran 20p $&tstop

let imot = l.xcrystal.lot#branch
let amp_ok = xdut.amp_ok
wrdata startup.txt v(xin) imot v(en) amp_ok v(ready)

let tlate = tstop - 0.2u
meas tran idd avg vdd#branch from=$&tlate to=$&tstop
let supply_ma = -1000*idd
echo "supply_ma = $&supply_ma"
.endc
.end
