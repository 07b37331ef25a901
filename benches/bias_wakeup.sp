celxo bias wakeup: bias rail current after enable, the bias loaded by the blocks it feeds
.include build/netlist/celxo_core.spice
.include build/netlist/celxo_squarer.spice
.include build/netlist/celxo_peak.spice
.include build/netlist/celxo_comparator.spice
.include benches/crystal.spice

vdd vdd 0 {vdd}
.csparam supply={vdd}

* the bias rail is metered alone. The rail also carries the charging current of
* the wake one-shot, so the vbn branch is read from a unit replica of MNVBN on vbn.
vbias vdd vdd_bias 0
vmeter vdd meter 0
xmeter meter vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 m=1

* run from a kit buffer: up at 20 ns from power-down, down for 30 ns at 220 ns
vrun run_src 0 pwl(0 0 20n 0 20.1n {vdd} 220n {vdd} 220.1n 0 250n 0 250.1n {vdd})
xrun_buf run run_src vdd 0 sg13g2_buf_1

xdut vdd_bias 0 run vbn wake ibias_pk ibias_cmp celxo_bias

* the blocks it feeds, as in the macro, with the crystal at rest
xcore vdd 0 xin xout vbn run wake celxo_core
xsquarer vdd 0 run xin clk_raw celxo_squarer
xpeak vdd 0 run xin ibias_pk hold ref celxo_peak
xcomparator vdd 0 run hold ref ibias_cmp amp_ok celxo_comparator
xcrystal xin xout crystal
cpad_xin xin 0 1p
cpad_xout xout 0 1p
xclk_load clk_load_q clk_raw vdd vdd 0 sg13g2_lgcp_1
xamp_load amp_load_q amp_load_qn clk_raw amp_ok vdd vdd 0 sg13g2_dfrbp_1

.control
save run vbias#branch vmeter#branch vbn wake
tran 0.1n 450n
let ibias = vbias#branch
let ibranch = vmeter#branch

* each case runs 200 ns from its rising run; final values are means of the last 30 ns
compose starts values 10n 240n
compose ends values 220n 450n
set unit = _ns
let settle_worst = 0
let k = 0
foreach case down 30
  let t_from = starts[k]
  let t_to = ends[k]
  let t_avg = t_to - 30n
  meas tran ten when v(run)=0.5*supply rise=1 from=$&t_from
  meas tran ibranch_final avg ibranch from=$&t_avg to=$&t_to
  let err = abs(ibranch - ibranch_final) - 0.05*ibranch_final
  meas tran tsettle when err=0 cross=last from=$&t_from to=$&t_to
  let settle = (tsettle - ten)*1e9
  meas tran ibias_final avg ibias from=$&t_avg to=$&t_to
  let err = abs(ibias - ibias_final) - 0.05*ibias_final
  meas tran trail when err=0 cross=last from=$&t_from to=$&t_to
  let rail_settle = (trail - ten)*1e9
  echo "settle_$case$unit = $&settle"
  echo "rail_settle_$case$unit = $&rail_settle"
  if settle > settle_worst
    let settle_worst = settle
  end
  let k = k + 1
end

let bias_final_ua = ibias_final*1e6
let branch_final_ua = ibranch_final*1e6
echo "settle_ns = $&settle_worst"
echo "bias_final_ua = $&bias_final_ua"
echo "branch_final_ua = $&branch_final_ua"
.endc
.end
