celxo clock: whole circuit with the ready logic, crystal preset near its amplitude
.include cells/celxo.spice
.include cells/celxo_analog.spice
.include cells/celxo_wires.spice
.include benches/crystal.spice

* The crystal starts with 2 mA of overtone motional current, below its steady
* value, so a working core makes the envelope grow. A preset crystal decays only
* 2% in 2 us, so the frequency is printed only when the envelope has grown.
.param ipreset=2m toff=2.15u
.csparam supply={vdd}
.csparam toff={toff}
.csparam tau={xtal_tau}

vdd vdd 0 {vdd}

* logic supply current until the flow's power report replaces it
ilogic vdd 0 50u

* ready logic through Verilator, bridges set for a 155 MHz clock
.model ready_logic d_cosim simulation="$ROOT/build/cosim/celxo_ready_cosim.so"
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=5p fall_delay=5p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=30p t_fall=30p input_load=1f

* Enable rises at once and falls 0.2 ns after a rising edge of clk_out, early in
* a high phase, the worst moment for the gate. A bench flip-flop times it.
ven en_request 0 pwl(0 0 5n 0 5.1n {vdd} {toff} {vdd} {toff+0.1n} 0)
vzero zero 0 0
abench_in [en_request zero clk_out] [en_request_d zero_d clk_out_d] logic_in
aen_time en_request_d clk_out_d en_request_d zero_d en_timed_d en_timed_n en_timer
.model en_timer d_dff clk_delay=0.2n set_delay=10p reset_delay=10p
aen_out [en_timed_d] [en_ideal] logic_out
xen_buf en en_ideal vdd 0 sg13g2_buf_1

xdut vdd 0 en xin xout clk_out ready celxo

* crystal and board pads
xcrystal xin xout crystal ipreset={ipreset}
cpad_xin xin 0 1p
cpad_xout xout 0 1p

* output load
cload clk_out 0 2p

.control
save xin xout clk_out ready en vdd#branch l.xcrystal.lot#branch xdut.clk_raw
tran 20p 2.3u uic

* envelope of the motional current, early and late
let imot = l.xcrystal.lot#branch
meas tran ienv_early max imot from=0.4u to=0.6u
meas tran ienv_late max imot from=1.9u to=2.1u
let envelope_gain = ienv_late/ienv_early
let growth_per_tau = ln(envelope_gain)/1.5u*tau
let tau_us = tau*1e6
echo "envelope_gain = $&envelope_gain"
echo "growth_per_tau = $&growth_per_tau"
echo "tau_us = $&tau_us"

* Edges of the outputs may be missing with a dead core, so their measures start
* from zero and keep it when they fail.
let tclk1 = 0
let tclk2 = 0
let tready = 0
let tlast_rise = 0
let tlast_fall = 0

* frequency over 100 cycles of the gated clock
meas tran tclk1 when v(clk_out)=0.5*supply rise=5
meas tran tclk2 when v(clk_out)=0.5*supply rise=105
if envelope_gain > 1
  if tclk2 > tclk1
    let freq_mhz = 100/(tclk2 - tclk1)/1e6
    echo "freq_mhz = $&freq_mhz"
  end
end

* supply over 100 whole clock cycles after ready, logic included
meas tran idd avg vdd#branch from=1.2u to=1.843u
let supply_ma = -1000*idd
echo "supply_ma = $&supply_ma"

* uic starts every node at zero, so the outputs settle in the first nanoseconds
meas tran tready when v(ready)=0.5*supply rise=1 td=20n
let ready_us = tready*1e6
echo "ready_us = $&ready_us"

* last pulse after the disable
meas tran tlast_rise when v(clk_out)=0.5*supply rise=last
meas tran tlast_fall when v(clk_out)=0.5*supply fall=last
let last_high_ns = 0
if tlast_fall > tlast_rise
  let last_high_ns = (tlast_fall - tlast_rise)*1e9
end
echo "last_high_ns = $&last_high_ns"
.endc
.end
