bias loop gain at the operating point
.include cells/celxo_analog.spice
.include cells/celxo_wires.spice
.include benches/crystal.spice

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
xen_buf en en_src vdd 0 sg13g2_buf_1

xdut vdd vdd vdd 0 en xin xout clk_raw amp_ok amp_held run celxo_analog

* crystal shunt capacitance, pads and ready logic as loads
xcrystal xin xout crystal_static
cpad_xin xin 0 1p
cpad_xout xout 0 1p
xclk_load clk_load_q clk_raw vdd vdd 0 sg13g2_lgcp_1
xamp_load amp_load_q amp_load_qn clk_raw amp_ok vdd vdd 0 sg13g2_dfrbp_1
xclear_load clear_load run amp_held vdd 0 sg13g2_and2_1

* driving-point admittance at the nmos mirror gate ng, with the pmos reference gate pg
* free (loop closed) and then held by a large capacitor (loop dead): t = 1 - y_closed / y_dead
vtest test 0 dc 0 ac 1
cforce test xdut.xbias.ng 1
chold xdut.xbias.pg 0 1e-18

* reference current through a replica of MPREF, gate and drain on copies of pg so
* that it loads no node of the loop
ereplica_gate replica_gate 0 xdut.xbias.pg 0 1
ereplica_drain replica_drain 0 xdut.xbias.pg 0 1
xreplica replica_drain replica_gate vdd vdd sg13_lv_pmos w=8u l=0.3u ng=4

* A loop at or near its zero-current state has almost no loop gain and would meet
* the stability row, so the gain is printed only when the reference current lies
* between half the least and twice the largest of the corners (11.9 to 28.6 uA).
.csparam iref_min=6u iref_max=57u

.control
set num_threads=1
op
let vbn_op = v(xdut.vbn)
let iref = i(ereplica_drain)
let iref_ua = 1e6*iref
echo "iref_ua = $&iref_ua"
ac dec 20 1k 10g
let y_closed = -i(vtest)
alter chold 1
ac dec 20 1k 10g
let y_dead = -i(vtest)
let loop_gain = 1 - ac1.y_closed / y_dead
let gain = mag(loop_gain)
meas ac gain_max max gain
let value = gain_max
echo "vbn_op = $&op1.vbn_op"
if op1.iref lt iref_min
  echo "error: reference current below $&iref_min A, no loop gain printed"
else
  if op1.iref gt iref_max
    echo "error: reference current above $&iref_max A, no loop gain printed"
  else
    echo "gain_peak = $&value"
  end
end
.endc
.end
