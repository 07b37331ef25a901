celxo clock: whole circuit with the ready logic, crystal preset near its amplitude
.include cells/celxo.spice
.include cells/celxo_analog.spice
.include cells/celxo_wires.spice
.include cells/celxo_logic_load.spice
.include benches/crystal.spice

* The crystal starts at its steady motional current at each supply, so the supply
* current is read at the steady amplitude: 4.1 mA at 1.2 V (running gives
* 4.09 mA at tt at the commit "Results and CI time of the clean-clone run at the
* last code change"), 4.47 mA at 1.08 V and 3.17 mA at 1.32 V, between the model
* bench's transistor figures at the cold and hot corners (4.57 and 4.38 mA, 3.15
* and 3.19 mA, CI run at the commit "One model start-up testbench for the model
* bench and the start-up record"). Near its steady amplitude the envelope moves by
* a few hundredths of an e-fold per tau. With a dead core the crystal decays at
* about 1.1 per tau (R3 and the shunt's loss), so the frequency and the supply are
* printed only above -0.5 per tau.
.param ipreset={vdd < 1.1 ? 4.47m : (vdd > 1.3 ? 3.17m : 4.1m)} toff=1.18u
.csparam ipreset={ipreset}
.csparam supply={vdd}
.csparam toff={toff}
.csparam tau={xtal_tau}
.csparam xtal_l1={xtal_l1}
.csparam xtal_c3={xtal_c3}
.csparam xtal_r3={xtal_r3}
.csparam xtal_f3={xtal_f3}

vdd vdd 0 {vdd}

* Supply current of the ready logic from the flow's power report (make flow, at
* the commit "Ready logic: OpenROAD flow, reset test and testbench around the
* model"): 115.9 uA at the fast Liberty view (1.32 V, -40 C), the highest of its
* views, with clk_raw at 155.52 MHz and en and amp_ok held. The flow bench holds
* the logic to it. The stand-in cells on clk_raw draw their own clock current as
* well, so the logic's clock pins are counted twice and the total errs high.
ilogic vdd 0 116u

* ready logic through Verilator, bridges set for a 155 MHz clock
.model ready_logic d_cosim simulation="$ROOT/build/cosim/celxo_ready_cosim.so"
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=5p fall_delay=5p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=30p t_fall=30p input_load=1f

* Enable rises at once and falls 0.2 ns after a rising edge of clk_out, timed by
* a bench flip-flop. The logic samples en only on rising edges of clk_raw, so the
* gate cannot cut a pulse whatever the moment, but this one keeps the gate open
* longest: the next edge still passes one whole pulse, which ends about 9.4 ns
* after en falls. The last pulse must be whole and over before run falls, when
* the squarer stops. The dc value holds the macro enabled for the operating
* point of the ac analysis.
ven en_request 0 dc {vdd} pwl(0 0 5n 0 5.1n {vdd} {toff} {vdd} {toff+0.1n} 0)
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

* impedance probe for the ac analysis, open in the transient
iac xin xout dc 0 ac 1

* output load
cload clk_out 0 2p

* From uic, gn settles on vbn through rbn and the mean of xin on that of xout
* through rbp against the Miller-multiplied co, over microseconds, so the supply
* would be read on a core still on its way. The running bench's settling paths
* close both within tens of nanoseconds and fade out by 0.6 us, before ready
* rises, so the macro runs alone through every window. Their inductors keep them
* off the overtone, and the fade's dc value keeps them out of the ac analysis.
vfade fade 0 dc 0 pwl(0 1 0.55u 1 0.6u 0)
lsettle_pins xout settle_pins 20u
bsettle_pins settle_pins xin i = v(settle_pins, xin) * 1m * v(fade)
lsettle_gate xdut.xanalog.vbn settle_gate 100u
bsettle_gate settle_gate xdut.xanalog.xcore.gn i = v(settle_gate, xdut.xanalog.xcore.gn) * 50u * v(fade)

* With the settling paths in, the operating point for the ac analysis found no
* solution at ss_cold (every node nan after gmin and source stepping), so Newton
* starts gn near its bias.
.nodeset v(xdut.xanalog.xcore.gn)=0.35 v(settle_gate)=0.35

.control
save xin xout clk_out ready en vdd#branch l.xcrystal.lot#branch xdut.clk_raw
save xdut.xanalog.vbn xdut.xanalog.xcore.gn

* Frequency expected from the small-signal reactance across the pins: the
* overtone arm is taken out of the measured impedance, and what is left (core,
* pads, c0 and the other arms) must cancel the arm's reactance. The arm's own
* impedance is taken from its current, because rshunt puts 1 Tohm from each of
* its inner nodes to ground, which adds about 2.1 ohm to its 25 ohm.
op
ac lin 1 155.52e6 155.52e6
let zarm = (v(xin) - v(xout))/l.xcrystal.lot#branch
let zrest = 1/(1/(v(xout) - v(xin)) - 1/zarm)
let r_arm_ohm = real(zarm)
echo "r_arm_ohm = $&r_arm_ohm"
let xrest = imag(zrest)
let wosc = (-xrest + sqrt(xrest^2 + 4*xtal_l1/xtal_c3))/(2*xtal_l1)
let freq_ac_mhz = wosc/(2*pi*1e6)
let re_rest = real(zrest)
echo "freq_ac_mhz = $&freq_ac_mhz"
echo "x_pins_ohm = $&xrest"
echo "re_pins_ohm = $&re_rest"

* The trapezoidal rule lowers the crystal's frequency by about (w h)^2 / 12,
* 18 ppm at 15 ps, where gear's (w h)^2 / 3 gives 127 ppm at 20 ps. The step is
* 15 ps rather than 12 ps to keep CI within its CPU budget.
option method=trap
tran 15p 1.23u uic

* envelope of the motional current, early and late
let imot = l.xcrystal.lot#branch
meas tran ienv_early max imot from=0.3u to=0.4u
meas tran ienv_late max imot from=1.07u to=1.17u
let envelope_gain = ienv_late/ienv_early
let growth_per_tau = ln(envelope_gain)/0.77u*tau
let tau_us = tau*1e6
let ipreset_ma = 1000*ipreset
echo "ipreset_ma = $&ipreset_ma"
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

* Frequency over 32 cycles once the gate is open. The bridge into d_cosim sees
* an edge of clk_raw only at the next time point, which moves each clk_out edge
* by up to a step, so the period is read at clk_raw while clk_out runs. Rising
* and falling edges are averaged, because the mean of xin is still moving.
let traw1 = 0
let traw2 = 0
let trawf1 = 0
let trawf2 = 0
meas tran tclk1 when v(clk_out)=0.5*supply rise=3
meas tran tclk2 when v(clk_out)=0.5*supply rise=36
meas tran traw1 when v(xdut.clk_raw)=0.5*supply rise=1 from=$&tclk1
meas tran traw2 when v(xdut.clk_raw)=0.5*supply rise=33 from=$&tclk1
meas tran trawf1 when v(xdut.clk_raw)=0.5*supply fall=1 from=$&tclk1
meas tran trawf2 when v(xdut.clk_raw)=0.5*supply fall=33 from=$&tclk1
let freq_mhz = 0
if growth_per_tau > -0.5
  if tclk2 > trawf2
    let freq_mhz = 64/(traw2 - traw1 + trawf2 - trawf1)/1e6
    echo "freq_mhz = $&freq_mhz"
  end
end

* supply over the 33 whole cycles of the frequency window, logic allowance
* included, and the motional current over the same cycles
let idd = 0
let imot_supply = 0
meas tran idd avg vdd#branch from=$&tclk1 to=$&tclk2
meas tran imot_supply max imot from=$&tclk1 to=$&tclk2
let supply_ma = -1000*idd
let imot_supply_ma = 1000*imot_supply
echo "imot_supply_ma = $&imot_supply_ma"

* what is left of the settling over the same cycles
if tclk2 > tclk1
  let gate_step = v(xdut.xanalog.xcore.gn) - v(xdut.xanalog.vbn)
  let pin_step = v(xout) - v(xin)
  meas tran gate_offset avg gate_step from=$&tclk1 to=$&tclk2
  meas tran pin_offset avg pin_step from=$&tclk1 to=$&tclk2
  let gate_offset_mv = 1000*gate_offset
  let pin_offset_mv = 1000*pin_offset
  echo "gate_offset_mv = $&gate_offset_mv"
  echo "pin_offset_mv = $&pin_offset_mv"
end
if growth_per_tau > -0.5
  if tclk2 > tclk1
    echo "supply_ma = $&supply_ma"
  end
end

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

* Frequency expected from the reactance that the running core presents: the
* voltage across the pins over the overtone's motional current, both taken at
* the measured frequency over the 32 periods of clk_raw above. The arm must
* cancel it, so what is left between the two frequencies is integration error.
if freq_mhz > 0
  set freq_mhz = "$&freq_mhz"
  set window_start = "$&traw1"
  set window_end = "$&traw2"
  let pins = v(xout) - v(xin)
  linearize pins imot
  let omega = 2*pi*$freq_mhz*1e6
  let window = (time ge $window_start) * (time lt $window_end)
  let cosine = window*cos(omega*time)
  let sine = window*sin(omega*time)
  let zrun = (mean(pins*cosine) - j(mean(pins*sine)))/(mean(imot*cosine) - j(mean(imot*sine)))
  let xrun = imag(zrun)
  let wrun = (-xrun + sqrt(xrun^2 + 4*xtal_l1/xtal_c3))/(2*xtal_l1)
  let freq_running_mhz = wrun/(2*pi*1e6)
  let freq_error_ppm = 1e6*($freq_mhz/freq_running_mhz - 1)
  echo "x_running_ohm = $&xrun"
  echo "freq_running_mhz = $&freq_running_mhz"
  echo "freq_error_ppm = $&freq_error_ppm"
end
.endc
.end
