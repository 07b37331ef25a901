celxo rearm: core current after re-enables just past the enable extender's hold
.include build/netlist/celxo_enable.spice
.include build/netlist/celxo_core.spice
.include build/netlist/celxo_bias.spice
.include cells/celxo_wires.spice
.include benches/crystal.spice

.csparam supply={vdd}
vdd vdd 0 {vdd}

* the core rail is metered alone
vcore vdd vdd_core 0

* En from a kit buffer: up at 10 ns from power-down, off for 45 ns at 60 ns before
* the reference case, then low for the hold plus 0.5, 1 and 2 ns, each case 110 ns
* long. En is high for 110 ns before each of these falls, and before the first
* fall of the first pass, which measures the hold there. The second pass takes it
* as the parameter hold.
.param hold=60 first=120n
.param t1={first+155n} t2={t1+hold*1n+110.5n} t3={t2+hold*1n+111n} t4={t3+hold*1n+112n}
ven en_src 0 pwl(0 0 10n 0 10.1n {vdd} {first} {vdd} {first+0.1n} 0 {first+45n} 0 {first+45.1n} {vdd}
+ {t1} {vdd} {t1+0.1n} 0 {t1+hold*1n+0.5n} 0 {t1+hold*1n+0.6n} {vdd}
+ {t2} {vdd} {t2+0.1n} 0 {t2+hold*1n+1n} 0 {t2+hold*1n+1.1n} {vdd}
+ {t3} {vdd} {t3+0.1n} 0 {t3+hold*1n+2n} 0 {t3+hold*1n+2.1n} {vdd})
xen_buf en en_src vdd 0 sg13g2_buf_1

* the enable extender, core and bias as the macro wires them
xenable vdd 0 en run celxo_enable
xcore vdd_core 0 xin xout vbn run wake celxo_core
xbias vdd 0 run vbn wake ibias_pk ibias_cmp celxo_bias
xwires vdd 0 xin xout clk_raw amp_ok amp_held celxo_wires

* The squarer, detector, comparator and ready logic reach the core's current only
* through their loads, and as blocks they more than doubled this deck's run time
* and moved its figure by 0.1 ns at ss_cold, so their loads stand in: 23 fF on run for the three blocks (charge drawn on a run edge at tt), 51 fF
* for the logic's ten clear pins (5.1 fF each in the kit's Liberty view), 185 fF on
* xin for the squarer and detector inputs (charge drawn on a 0.1 V step at tt), and
* the detector's and comparator's input diodes on the bias outputs.
crun_blocks run 0 23f
crun_clears run 0 51f
cxin_blocks xin 0 185f
xpeak_load ibias_pk ibias_pk 0 0 sg13_lv_nmos w=10u l=2u ng=1 m=1
xcomparator_load ibias_cmp ibias_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* crystal at rest and board pads
xcrystal xin xout crystal
cpad_xin xin 0 1p
cpad_xout xout 0 1p

* at a 0.25 ns step the run at tt stopped with a timestep too small when run rose
.control
save en run vcore#branch
tran 0.2n 165n
meas tran toff when v(en)=0.5*supply fall=1
meas tran trun when v(run)=0.5*supply fall=1
let hold_ns = (trun - toff)*1e9
echo "hold_ns = $&hold_ns"

alterparam hold = $&hold_ns
alterparam first = 60n
reset
let tstop = (548.5 + 3*hold_ns)*1e-9
set tstop = $&tstop
tran 0.2n $tstop
let icore = vcore#branch

* run must rise with en from power-down, with no delay from the supply detector
meas tran ten0 when v(en)=0.5*supply rise=1
meas tran trun0 when v(run)=0.5*supply rise=1
let rise_delay_ns = (trun0 - ten0)*1e9
echo "rise_delay_ns = $&rise_delay_ns"

* The reference is the core current 80 to 110 ns after the re-enable that follows
* 45 ns off. Each case settles to it, and a case whose own final value (the mean
* of its last 10 ns) misses it by more than 1% still creeps through rbn and never
* counts as settled. A core that never enters its band leaves tsettle at 1 s.
meas tran icore_ref avg icore from=185n to=215n
let settle_worst = 0
set unit = _ns
let k = 1
foreach case 0p5 1 2
  let j = k + 1
  let i = k + 2
  meas tran ten when v(en)=0.5*supply rise=$&i
  meas tran trun_low when v(run)=0.5*supply fall=$&j
  meas tran trun_high when v(run)=0.5*supply rise=$&i
  if k < 3
    meas tran t_to when v(en)=0.5*supply fall=$&i
  else
    let t_to = $tstop
  end
  let t_avg = t_to - 10n
  meas tran icore_final avg icore from=$&t_avg to=$&t_to
  let err = abs(icore - icore_ref) - 0.05*icore_ref
  let tsettle = 1
  meas tran tsettle when err=0 cross=last from=$&ten to=$&t_to
  let settle = (tsettle - ten)*1e9
  if abs(icore_final - icore_ref) > 0.01*icore_ref
    let settle = 1e6
  end
  let run_low = (trun_high - trun_low)*1e9
  echo "run_low_$case$unit = $&run_low"
  echo "settle_$case$unit = $&settle"
  if settle > settle_worst
    let settle_worst = settle
  end
  let k = k + 1
end
echo "settle_ns = $&settle_worst"
.endc
.end
