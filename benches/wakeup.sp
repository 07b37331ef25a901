celxo wakeup: core supply current after enable, crystal at rest
.include cells/celxo_analog.spice
.include cells/celxo_wires.spice
.include benches/crystal.spice

vdd vdd 0 {vdd}
.csparam supply={vdd}

* the core rail is metered apart from the rest of the macro
vcore vdd vdd_core 0
vrest vdd vdd_rest 0

* enable rises at 100 ns from a kit buffer, from the power-down state
ven en_src 0 pwl(0 0 100n 0 100.1n {vdd})
xen_buf en en_src vdd 0 sg13g2_buf_1

xdut vdd_rest vdd_core 0 en xin xout clk_raw amp_ok celxo_analog

* crystal at rest and board pads
xcrystal xin xout crystal
cpad_xin xin 0 1p
cpad_xout xout 0 1p

* ready logic inputs as loads
xclk_load clk_load_q clk_raw vdd vdd 0 sg13g2_lgcp_1
xamp_load amp_load_q amp_load_qn clk_raw amp_ok vdd vdd 0 sg13g2_dfrbp_1

.control
save en vdd_core vcore#branch vrest#branch xdut.xcore.gn xdut.vbn xdut.wake xin xout
tran 0.1n 1.6u
let icore = vcore#branch
let irest = vrest#branch
meas tran ten when v(en)=0.5*supply rise=1
meas tran icore_final avg icore from=1.4u to=1.6u
meas tran irest_final avg irest from=1.4u to=1.6u
let err = abs(icore - icore_final) - 0.05*icore_final
meas tran tsettle when err=0 cross=last
let settle_ns = (tsettle - ten)*1e9
let bias_final_ua = irest_final*1e6
let core_final_ma = icore_final*1e3
echo "settle_ns = $&settle_ns"
echo "bias_final_ua = $&bias_final_ua"
echo "core_final_ma = $&core_final_ma"
.endc
.end
