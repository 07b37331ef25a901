celxo wakeup: core and bias supply currents after enable, from power-down and after short disables
.include cells/celxo_analog.spice
.include cells/celxo_wires.spice
.include benches/crystal.spice

vdd vdd 0 {vdd}
.csparam supply={vdd}

* the core and bias rails are metered apart from the rest of the macro
vcore vdd vdd_core 0
vbias vdd vdd_bias 0

* en from a kit buffer: up at 50 ns from power-down, then down for 30, 60 and 150 ns
ven en_src 0 pwl(0 0 50n 0 50.1n {vdd} 300n {vdd} 300.1n 0 330n 0 330.1n {vdd}
+ 580n {vdd} 580.1n 0 640n 0 640.1n {vdd} 890n {vdd} 890.1n 0 1040n 0 1040.1n {vdd})
xen_buf en en_src vdd 0 sg13g2_buf_1

xdut vdd vdd_core vdd_bias 0 en xin xout clk_raw amp_ok celxo_analog

* crystal at rest and board pads
xcrystal xin xout crystal
cpad_xin xin 0 1p
cpad_xout xout 0 1p

* ready logic inputs as loads
xclk_load clk_load_q clk_raw vdd vdd 0 sg13g2_lgcp_1
xamp_load amp_load_q amp_load_qn clk_raw amp_ok vdd vdd 0 sg13g2_dfrbp_1

.control
save en vcore#branch vbias#branch xdut.vbn xdut.wake
tran 0.1n 1.29u
let icore = vcore#branch
let ibias = vbias#branch

* each case runs 250 ns from its rising en; its final value is the mean of the last 30 ns
compose starts values 40n 320n 630n 1030n
compose ends values 300n 580n 890n 1290n

* the core mirrors the bias reference, so the ratio of the two rail currents lies
* between 8 and 24 at every corner; outside that band the core is not biased
* from the loop, and the case never counts as settled
let ratio_low = 8
let ratio_high = 24

let settle_worst = 0
let bias_least = 1
set unit = _ns
let k = 0
foreach case down 30 60 150
  let t_from = starts[k]
  let t_to = ends[k]
  let t_avg = t_to - 30n
  meas tran ten when v(en)=0.5*supply rise=1 from=$&t_from
  meas tran icore_final avg icore from=$&t_avg to=$&t_to
  meas tran ibias_final avg ibias from=$&t_avg to=$&t_to
  let err = abs(icore - icore_final) - 0.05*icore_final
  meas tran tsettle when err=0 cross=last from=$&t_from to=$&t_to
  let settle = (tsettle - ten)*1e9
  let ratio = icore_final/ibias_final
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
  if ibias_final < bias_least
    let bias_least = ibias_final
  end
  let k = k + 1
end

let bias_final_ua = bias_least*1e6
let core_final_ma = icore_final*1e3
echo "settle_ns = $&settle_worst"
echo "bias_final_ua = $&bias_final_ua"
echo "core_final_ma = $&core_final_ma"
.endc
.end
