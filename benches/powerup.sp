celxo powerup: core current after a supply ramp with en tied high
.include build/netlist/celxo_enable.spice
.include build/netlist/celxo_core.spice
.include build/netlist/celxo_bias.spice
.include cells/celxo_wires.spice
.include benches/crystal.spice

.param tramp=1u
.csparam supply={vdd}
.csparam tramp={tramp}

* supply ramp from zero; the core rail is metered alone
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vcore vdd vdd_core 0

* En from a kit buffer whose input follows the supply, as if tied high. 150 ns
* after the ramp en falls for 50 ns, and the re-enable at full supply gives the
* reference current.
ven en_src 0 pwl(0 0 {tramp} {vdd} {tramp+150n} {vdd} {tramp+150.1n} 0 {tramp+200n} 0 {tramp+200.1n} {vdd})
xen_buf en en_src vdd 0 sg13g2_buf_1

* the enable extender, core and bias as the macro wires them
xenable vdd 0 en run celxo_enable
xcore vdd_core 0 xin xout vbn run wake celxo_core
xbias vdd 0 run vbn wake ibias_pk ibias_cmp celxo_bias
xwires vdd 0 xin xout clk_raw amp_ok amp_held celxo_wires

* The squarer, detector, comparator and ready logic reach the core's current only
* through their loads, so their loads stand in, as in the rearm bench.
crun_blocks run 0 23f
crun_clears run 0 51f
cxin_blocks xin 0 185f
xpeak_load ibias_pk ibias_pk 0 0 sg13_lv_nmos w=10u l=2u ng=1 m=1
xcomparator_load ibias_cmp ibias_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* crystal at rest and board pads
xcrystal xin xout crystal
cpad_xin xin 0 1p
cpad_xout xout 0 1p

.control
save vdd en run vcore#branch
let tstop = tramp + 330n
set tstop = $&tstop
tran 0.25n $tstop
let icore = vcore#branch

* where the supply detector lets run rise
let t_off = tramp + 150n
meas tran trelease when v(run)=0.5*v(vdd) rise=last from=0 to=$&t_off
meas tran release_v find v(vdd) at=trelease
echo "release_v = $&release_v"

* The reference is the core current 100 to 130 ns after the re-enable at full
* supply. The ramp case settles to it, and when its own final value (the mean of
* its last 10 ns) misses it by more than 1% it still creeps and never counts as
* settled. A core that never enters its band leaves tsettle at 1 s, and one that
* settles before the ramp ends reads 0.
let t_ref = tramp + 300n
meas tran icore_ref avg icore from=$&t_ref to=$tstop
let t_avg = t_off - 10n
meas tran icore_final avg icore from=$&t_avg to=$&t_off
let err = abs(icore - icore_ref) - 0.05*icore_ref
let tsettle = 1
meas tran tsettle when err=0 cross=last from=0 to=$&t_off
let settle = (tsettle - tramp)*1e9
if settle < 0
  let settle = 0
end
if abs(icore_final - icore_ref) > 0.01*icore_ref
  let settle = 1e6
end
let final_error_pct = 100*(icore_final - icore_ref)/icore_ref
echo "final_error_pct = $&final_error_pct"
echo "settle_ns = $&settle"
.endc
.end
