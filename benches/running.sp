celxo running: core held at its steady overtone amplitude, small-signal re z from 40 to 62 MHz
.include cells/celxo_analog.spice
.include cells/celxo_wires.spice
.include benches/crystal.spice

* The motional current of the overtone is a current source across the pins. Its
* amplitude is searched until the core presents -25 ohm, the loss of the overtone
* arm, which is the steady state. Small probe currents at multiples of 3.24 MHz
* share one window of 48 overtone cycles, so each is read by one DFT.
.param idrive=3m iprobe=20u
.param tstep={1/(155.52e6*160)} tsettle=200n tramp=20n twindow={48/155.52e6}
.param tstart={tsettle+2*tramp}
.csparam iprobe={iprobe}
.csparam rloss={xtal_r3}
.csparam tstep={tstep}
.csparam tstart={tstart}
.csparam tstop={tstart+twindow}
.csparam supply={vdd}

vdd vdd 0 {vdd}
bcelsius celsius 0 v = temper
vcore vdd vdd_core 0

ven en_src 0 {vdd}
xen_buf en en_src vdd 0 sg13g2_buf_1

xdut vdd vdd_core vdd 0 en xin xout clk_raw amp_ok amp_held run celxo_analog

* crystal shunt capacitance and board pads
xcrystal xin xout crystal_static
cpad_xin xin 0 1p
cpad_xout xout 0 1p

* ready logic inputs as loads
xclk_load clk_load_q clk_raw vdd vdd 0 sg13g2_lgcp_1
xamp_load amp_load_q amp_load_qn clk_raw amp_ok vdd vdd 0 sg13g2_dfrbp_1
xclear_load clear_load run amp_held vdd 0 sg13g2_and2_1

* overtone drive and probes; the drive starts at its peak, so the mostly
* capacitive pins start near their mean
idrive xin xout dc 0 sin(0 {idrive} 155.52e6 0 0 90) ac 1
iprobe1 xin xout sin(0 {iprobe} 42.12e6)
iprobe2 xin xout sin(0 {iprobe} 45.36e6)
iprobe3 xin xout sin(0 {iprobe} 51.84e6)
iprobe4 xin xout sin(0 {iprobe} 58.32e6)
iprobe5 xin xout sin(0 {iprobe} 61.56e6)

* Under drive the mean of xin follows that of xout through rbp against the
* Miller-multiplied co, with a time constant of about 8 us, and gn follows vbn
* through rbn. Bench paths in parallel with rbp and rbn settle both means in
* tens of nanoseconds and fade out before the window, so the circuit measured
* is the macro alone. The inductors keep the paths off the overtone, and the
* fade's dc value keeps them out of the ac analysis at rest.
vfade fade 0 dc 0 pwl(0 1 {tsettle} 1 {tsettle+tramp} 0)
lsettle_pins xout settle_pins 20u
bsettle_pins settle_pins xin i = v(settle_pins, xin) * 1m * v(fade)
lsettle_gate xdut.vbn settle_gate 100u
bsettle_gate settle_gate xdut.xcore.gn i = v(settle_gate, xdut.xcore.gn) * 50u * v(fade)

.control
save xin xout vcore#branch celsius
set numdgt = 7

* at rest: small-signal re z at the overtone
ac lin 1 155.52e6 155.52e6
let zrest = real(v(xout) - v(xin))
set z_rest = "$&zrest"

* The search starts at the steady drive of the model bench at this supply and
* temperature (CI run at the commit "One model start-up testbench for the model
* bench and the start-up record"), takes its second pass along a slope of 15 ohm/mA
* (12.5 to 19 ohm/mA in the model's fits), then secant steps. Figures are printed
* only once re z is within 0.5 ohm of -rloss.
op
let celsius = v(celsius)
if supply lt 1.1
  if celsius lt 50
    set drive = 4.57e-3
  else
    set drive = 4.38e-3
  end
else
  if supply gt 1.3
    if celsius lt 50
      set drive = 3.15e-3
    else
      set drive = 3.19e-3
    end
  else
    set drive = 4.08e-3
  end
end
set drive_last = 0
set z_last = 0
set passes = 0
set settled = 0
while $passes < 4
  alterparam idrive = $drive
  reset
  tran $&tstep $&tstop $&tstart
  meas tran icore avg vcore#branch from=$&tstart to=$&tstop
  set core_a = "$&icore"
  let vd = v(xout) - v(xin)
  let vx = v(xin)
  linearize vd vx
  let last = length(time) - 2
  let vw = vd[0,last]
  let xw = vx[0,last]
  let tw = time[0,last]
  let zot = 2*mean(vw*cos(2*pi*155.52e6*tw))/$drive
  set z_now = "$&zot"
  echo "pass $passes drive = $drive re_z = $z_now"
  let count = $passes + 1
  set passes = "$&count"
  if abs(zot + rloss) < 0.5
    set settled = 1
    break
  end
  if $passes = 1
    let next = $drive + (-rloss - zot)/15e3
  else
    let next = $drive + (-rloss - zot)*($drive - $drive_last)/(zot - $z_last)
  end
  if next < 0.5m
    let next = 0.5m
  end
  if next > 10m
    let next = 10m
  end
  set drive_last = $drive
  set z_last = $z_now
  set drive = "$&next"
end

* probes at the steady state
let zfund = 1e9
foreach f 42.12e6 45.36e6 51.84e6 58.32e6 61.56e6
  let zp = 2*mean(vw*sin(2*pi*$f*tw))/iprobe
  if zp < zfund
    let zfund = zp
  end
end

* xin and its 2nd and 3rd harmonics, phases against the fundamental's
let c1 = 2*mean(xw*cos(2*pi*155.52e6*tw))
let s1 = 2*mean(xw*sin(2*pi*155.52e6*tw))
let c2 = 2*mean(xw*cos(4*pi*155.52e6*tw))
let s2 = 2*mean(xw*sin(4*pi*155.52e6*tw))
let c3 = 2*mean(xw*cos(6*pi*155.52e6*tw))
let s3 = 2*mean(xw*sin(6*pi*155.52e6*tw))
let h1 = c1 - j(s1)
let h2 = c2 - j(s2)
let h3 = c3 - j(s3)
let xin_amp_v = mag(h1)
let xin_mean_v = mean(xw)
let xin_h2_pct = 100*mag(h2)/xin_amp_v
let xin_h3_pct = 100*mag(h3)/xin_amp_v
let phase2 = ph(h2) - 2*ph(h1)
let phase3 = ph(h3) - 3*ph(h1)
let xin_h2_deg = 180/pi*ph(cos(phase2) + j(sin(phase2)))
let xin_h3_deg = 180/pi*ph(cos(phase3) + j(sin(phase3)))

let core_ma = 1000*$core_a
let drive_ma = 1000*$drive
let drive_passes = $passes
if $settled = 1
  echo "re_z_ot_rest_ohm = $z_rest"
  echo "re_z_fund_min_ohm = $&zfund"
  echo "re_z_ot_steady_ohm = $z_now"
  echo "drive_ma = $&drive_ma"
  echo "drive_passes = $&drive_passes"
  echo "xin_amp_v = $&xin_amp_v"
  echo "xin_mean_v = $&xin_mean_v"
  echo "xin_h2_pct = $&xin_h2_pct"
  echo "xin_h2_deg = $&xin_h2_deg"
  echo "xin_h3_pct = $&xin_h3_pct"
  echo "xin_h3_deg = $&xin_h3_deg"
  echo "core_running_ma = $&core_ma"
else
  echo "error: re z did not reach -rloss within 0.5 ohm in $passes passes"
end
.endc
.end
