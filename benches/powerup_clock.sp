celxo powerup_clock: whole circuit from a supply ramp with en tied high and the crystal ringing
.include cells/celxo.spice
.include cells/celxo_analog.spice
.include cells/celxo_wires.spice
.include cells/celxo_logic_load.spice
.include benches/crystal.spice

* The crystal starts at its steady motional current for the supply, as in the
* clock bench, so amp_ok and the edges of clk_raw follow the release of run at
* once and the ready logic counts on the ramp's tail.
.param ipreset={vdd < 1.1 ? 4.47m : (vdd > 1.3 ? 3.17m : 4.1m)} tramp=1u
.csparam supply={vdd}
.csparam tramp={tramp}

vdd vdd 0 pwl(0 0 {tramp} {vdd})

* ready logic through Verilator, bridges set for a 155 MHz clock at the final
* supply; below half of it every logic input reads low
.model ready_logic d_cosim simulation="$ROOT/build/cosim/celxo_ready_cosim.so"
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=5p fall_delay=5p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=30p t_fall=30p input_load=1f

* en from a kit buffer whose input follows the supply, as if tied high
ven en_src 0 pwl(0 0 {tramp} {vdd})
xen_buf en en_src vdd 0 sg13g2_buf_1

xdut vdd 0 en xin xout clk_out ready celxo

* crystal and board pads, output load
xcrystal xin xout crystal ipreset={ipreset}
cpad_xin xin 0 1p
cpad_xout xout 0 1p
cload clk_out 0 2p

.control
save vdd en ready clk_out xdut.clk_raw xdut.amp_ok xdut.run l.xcrystal.lot#branch

* trapezoidal rule at 15 ps, as in the clock bench
option method=trap
tran 15p 2.3u uic

* Release of run by the supply detector, and the supply there. Below about
* 0.3 V no device conducts and run lies near half the supply, so the largest
* value of run up to 10 ns before the release is printed beside it.
let trelease = 0
meas tran trelease when v(xdut.run)=0.5*v(vdd) rise=last
meas tran release_v find v(vdd) at=trelease
let release_us = trelease*1e6
echo "release_us = $&release_us"
echo "release_v = $&release_v"
let t_to = trelease - 10n
meas tran run_before_max max v(xdut.run) from=20n to=$&t_to
echo "run_before_max = $&run_before_max"
let run_falls = 0
let trun_fall = 0
meas tran trun_fall when v(xdut.run)=0.5*v(vdd) fall=1 from=$&trelease
if trun_fall > trelease
  let run_falls = 1
end
echo "run_falls = $&run_falls"

* motional current left when the core starts
let imot = l.xcrystal.lot#branch
let t_to = trelease + 50n
meas tran imot_release max imot from=$&trelease to=$&t_to
let imot_release_ma = 1000*imot_release
echo "imot_release_ma = $&imot_release_ma"

* Outputs are read against half the final supply. Below that supply no cell
* output can cross it, and the kit buffers lie near half their own supply while
* it is below about 0.3 V.
let tamp = 0
let tready = 0
meas tran tamp when v(xdut.amp_ok)=0.5*supply rise=1 td=20n
meas tran tready when v(ready)=0.5*supply rise=1 td=20n
let amp_after_release_ns = (tamp - trelease)*1e9
let ready_after_release_us = (tready - trelease)*1e6
echo "amp_after_release_ns = $&amp_after_release_ns"
echo "ready_after_release_us = $&ready_after_release_us"

* one clean rise of ready: low from the release on, and no second rise or fall
let t_to = tready - 1n
meas tran ready_before_max max v(ready) from=$&trelease to=$&t_to
echo "ready_before_max = $&ready_before_max"
let ready_falls = 0
let tready_fall = 0
meas tran tready_fall when v(ready)=0.5*supply fall=1 from=$&tready
if tready_fall > tready
  let ready_falls = 1
end
echo "ready_falls = $&ready_falls"

* clk_out stays low until ready rises, then every pulse is whole: the least high
* and low times of its first 40 cycles against half the 6.43 ns period
meas tran clk_before_max max v(clk_out) from=$&trelease to=$&tready
echo "clk_before_max = $&clk_before_max"
let tclk_first = 0
let tclk_any = 0
meas tran tclk_first when v(clk_out)=0.5*supply rise=1 from=$&tready
meas tran tclk_any when v(clk_out)=0.5*supply rise=1 td=20n
let clk_rises_before_ready = 0
if tclk_any < tready
  let clk_rises_before_ready = 1
end
echo "clk_rises_before_ready = $&clk_rises_before_ready"
let first_after_ready_ns = (tclk_first - tready)*1e9
echo "first_after_ready_ns = $&first_after_ready_ns"
let high_min = 1
let low_min = 1
let k = 1
while k <= 40
  meas tran tr when v(clk_out)=0.5*supply rise=$&k from=$&tready
  meas tran tf when v(clk_out)=0.5*supply fall=$&k from=$&tready
  let k2 = k + 1
  meas tran tr2 when v(clk_out)=0.5*supply rise=$&k2 from=$&tready
  if tf - tr < high_min
    let high_min = tf - tr
  end
  if tr2 - tf < low_min
    let low_min = tr2 - tf
  end
  let k = k + 1
end
let clk_high_min_ns = high_min*1e9
let clk_low_min_ns = low_min*1e9
echo "clk_high_min_ns = $&clk_high_min_ns"
echo "clk_low_min_ns = $&clk_low_min_ns"
.endc
.end
