* celxo squarer duty cycle into 2 pF
.include cells/celxo_logic_load.spice

* xin at the pin with its 2nd and 3rd harmonics, phases against the fundamental,
* as the running bench printed them at ff_cold with the drawn core. Of the five
* corners' waveforms this one has the least amplitude and the largest harmonics;
* ff_hot's (0.2984 V, 10.8% at 36.3 deg, 3.6% at -108.0 deg) gave 0.2% more duty
* at ss_hot.
.param amp=0.2872 h2=0.124 p2=36.1 h3=0.0424 p3=-110.3 mean=0.800
.param freq=155.52e6 rsrc=50 csrc=8p
.param wrc={6.2832*freq*rsrc*csrc}
.csparam half={vdd/2}

* supplies, squarer and buffer metered apart
vdd vdd 0 {vdd}
vsq vdd vdd_sq 0
vbuf vdd vdd_buf 0

* xin pin: 50 ohm source into the core's 8 pF; each harmonic is set at the pin
vsrc1 src1 0 sin({mean} {amp*sqrt(1+wrc**2)} {freq} 0 0 {90+atan(wrc)*57.2958})
vsrc2 src2 src1 sin(0 {amp*h2*sqrt(1+(2*wrc)**2)} {2*freq} 0 0 {90+p2+atan(2*wrc)*57.2958})
vsrc3 src3 src2 sin(0 {amp*h3*sqrt(1+(3*wrc)**2)} {3*freq} 0 0 {90+p3+atan(3*wrc)*57.2958})
rsrc src3 xin {rsrc}
cin xin 0 {csrc}

* enable held high
ven en_in 0 {vdd}
xen en en_in vdd 0 sg13g2_buf_1

xdut vdd_sq 0 en xin clk_raw celxo_squarer

* every pin the synthesised ready logic puts on clk_raw, its gate open, the
* output buffer and 2 pF
xtie gate vdd 0 sg13g2_tiehi
xlogic vdd 0 clk_raw 0 vdd vdd vdd gate gclk celxo_logic_load_reduced
xbuf clk_out gclk vdd_buf 0 sg13g2_buf_8
cload clk_out 0 2p

* start the input bias near its driven mean
.ic v(xdut.a)={0.55*vdd} v(xdut.b)={0.55*vdd}

.control
* a 20 ps step reads the duty within 0.002% of a 5 ps one (ss_cold, sample 1)
save v(clk_out) i(vsq) i(vbuf)
tran 20p 152n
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
