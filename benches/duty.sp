* celxo squarer duty cycle into 2 pF
.param amp=0.30 freq=155.52e6 rsrc=50 csrc=8p
.param ampsrc={amp*sqrt(1+(6.2832*freq*rsrc*csrc)**2)}
.csparam half={vdd/2}

* supplies, squarer and buffer metered apart
vdd vdd 0 {vdd}
vsq vdd vdd_sq 0
vbuf vdd vdd_buf 0

* xin pin: 50 ohm source into the core's 8 pF, amplitude set at the pin
vsrc src 0 sin(0.6 {ampsrc} {freq})
rsrc src xin {rsrc}
cin xin 0 {csrc}

* enable held high, bias on
ven en_in 0 {vdd}
xen en en_in vdd 0 sg13g2_buf_1
ibias vdd ibias 10u

xdut vdd_sq 0 en xin ibias clk_raw celxo_squarer

* clock gate, output buffer and 2 pF
xtie gate vdd 0 sg13g2_tiehi
xgate gclk clk_raw gate vdd 0 sg13g2_lgcp_1
xbuf clk_out gclk vdd_buf 0 sg13g2_buf_8
cload clk_out 0 2p

* clock pins of two sg13g2_dfrbp_1 (liberty, 2.8 fF each)
cflop clk_raw 0 6f

* start the input bias near its driven mean
.ic v(xdut.a)={0.55*vdd} v(xdut.b)={0.55*vdd}

.control
save v(clk_out) i(vsq) i(vbuf)
tran 5p 160n
let first = 13
let last = first + 10

meas tran tstart when v(clk_out)=half rise=$&first
meas tran tend when v(clk_out)=half rise=$&last

* high time, cycle by cycle
let high = 0
let k = first
while k < last
  meas tran trise when v(clk_out)=half rise=$&k
  meas tran tfall when v(clk_out)=half fall=1 from=$&trise
  let high = high + tfall - trise
  let k = k + 1
end
let value = 100*high/(tend-tstart)
echo "duty_pct = $&value"

let isupply = i(vsq) + i(vbuf)
meas tran iavg avg isupply from=$&tstart to=$&tend
let value = 1000*iavg
echo "squarer_ma = $&value"
.endc
.end
