celxo wakeup: core and bias supply currents after enable, from power-down and after short disables
.include cells/celxo_analog.spice
.include cells/celxo_wires.spice
.include cells/celxo_logic_load.spice
.include benches/crystal.spice

vdd vdd 0 {vdd}
.csparam supply={vdd}

* the core and bias rails are metered apart from the rest of the macro
vcore vdd vdd_core 0
vbias vdd vdd_bias 0

* en from a kit buffer: up at 50 ns from power-down, then down for 30, 60 and 150 ns
ven en_src 0 pwl(0 0 50n 0 50.1n {vdd} 250n {vdd} 250.1n 0 280n 0 280.1n {vdd}
+ 480n {vdd} 480.1n 0 540n 0 540.1n {vdd} 740n {vdd} 740.1n 0 890n 0 890.1n {vdd})
xen_buf en en_src vdd 0 sg13g2_buf_1

xdut vdd vdd_core vdd_bias 0 en xin xout clk_raw amp_ok amp_held run celxo_analog

* crystal at rest and board pads
xcrystal xin xout crystal
cpad_xin xin 0 1p
cpad_xout xout 0 1p

* the ready logic's pins as loads
xlogic_load vdd 0 clk_raw amp_ok amp_held en run 0 load_gated celxo_logic_load_reduced

.control
save en vcore#branch vbias#branch xdut.vbn xdut.wake
tran 0.25n 1.24u
let icore = vcore#branch
let ibias = vbias#branch

* each case runs 200 ns from its rising en, the last 350 ns, and its final values are
* the means of its last 30 ns. Every case settles to the final core current of the
* last and longest case, because at ss_cold the mean of xin still moves the current
* by about 1% for a microsecond after the wake pulse; a case whose own final value
* misses that by more than 1% was still creeping. The bias rail also charges the wake one-shot's rc, so only the
* last case is long enough for bias_final_ua; a loop left in its low state shows
* there once that current has died away.
compose starts values 40n 270n 530n 880n
compose ends values 250n 480n 740n 1240n
meas tran icore_ref avg icore from=1210n to=1240n

* the core mirrors the bias reference, so the ratio of the two rail currents lies
* between 11.6 and 15.0 at the five corners; outside 9 to 19 the core is not
* biased from the loop, and the case never counts as settled
let ratio_low = 9
let ratio_high = 19

* a core that never enters its band leaves tsettle at 1 s
let settle_worst = 0
set unit = _ns
let k = 0
foreach case down 30 60 150
  let t_from = starts[k]
  let t_to = ends[k]
  let t_avg = t_to - 30n
  meas tran ten when v(en)=0.5*supply rise=1 from=$&t_from
  meas tran icore_final avg icore from=$&t_avg to=$&t_to
  meas tran ibias_final avg ibias from=$&t_avg to=$&t_to
  let err = abs(icore - icore_ref) - 0.05*icore_ref
  let tsettle = 1
  meas tran tsettle when err=0 cross=last from=$&t_from to=$&t_to
  let settle = (tsettle - ten)*1e9
  let ratio = icore_final/ibias_final
  if abs(icore_final - icore_ref) > 0.01*icore_ref
    let settle = 1e6
  end
  if ratio < ratio_low
    let settle = 1e6
  end
  if ratio > ratio_high
    let settle = 1e6
  end
  echo "settle_$case$unit = $&settle"
  echo "ratio_$case = $&ratio"
  if settle > settle_worst
    let settle_worst = settle
  end
  let k = k + 1
end

let bias_final_ua = ibias_final*1e6
let core_final_ma = icore_final*1e3
echo "settle_ns = $&settle_worst"
echo "bias_final_ua = $&bias_final_ua"
echo "core_final_ma = $&core_final_ma"
.endc
.end
