celxo model: drive at which the running core presents -25 ohm
.include header.spice
.include cells.spice
.include cells/celxo_analog.spice
.include cells/celxo_wires.spice
.include benches/crystal.spice
.include drive.spice

* The running bench's method with one overtone window and no fundamental probes:
* the motional current is a current source across the pins, searched from the
* model's steady amplitude until the core presents -25 ohm.
.param tstep={1/(155.52e6*160)} tsettle=200n tramp=20n twindow={24/155.52e6}
.param tstart={tsettle+2*tramp}
.csparam rloss={xtal_r3}
.csparam tstep={tstep}
.csparam tstart={tstart}
.csparam tstop={tstart+twindow}
.csparam drive_start={drive_start}
.csparam slope={slope}

vdd vdd 0 {vdd}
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

* overtone drive, starting at its peak
idrive xin xout dc 0 sin(0 {drive_start} 155.52e6 0 0 90)

* settling paths for the means of xin and gn, faded out before the window
vfade fade 0 dc 0 pwl(0 1 {tsettle} 1 {tsettle+tramp} 0)
lsettle_pins xout settle_pins 20u
bsettle_pins settle_pins xin i = v(settle_pins, xin) * 1m * v(fade)
lsettle_gate xdut.vbn settle_gate 100u
bsettle_gate settle_gate xdut.xcore.gn i = v(settle_gate, xdut.xcore.gn) * 50u * v(fade)

.control
save xin xout
set numdgt = 7

* a step along the model's slope, then secant steps, until a pass comes within
* 0.5 ohm of -rloss. The drive is read between two passes, so a first pass that
* lands is followed by one aimed 1 ohm beyond -rloss on the other side.
set drive = "$&drive_start"
set drive_last = 0
set z_last = 0
set passes = 0
set landed = 0
while $passes < 6
  alterparam drive_start = $drive
  reset
  tran $&tstep $&tstop $&tstart
  let vd = v(xout) - v(xin)
  linearize vd
  let last = length(time) - 2
  let vw = vd[0,last]
  let tw = time[0,last]
  let zot = 2*mean(vw*cos(2*pi*155.52e6*tw))/$drive
  set z_now = "$&zot"
  echo "pass $passes drive = $drive re_z = $z_now"
  let count = $passes + 1
  set passes = "$&count"
  let miss = zot + rloss
  if abs(miss) < 0.5
    set landed = 1
  end
  if $landed = 1
    if $passes > 1
      break
    end
  end
  if $passes = 1
    let next = $drive + (-rloss - zot)/slope
    if abs(miss) < 0.5
      let next = $drive + (-miss - miss/abs(miss + 1e-9))/slope
    end
  else
    let next = $drive + (-rloss - zot)*($drive - $drive_last)/(zot - $z_last)
  end
  if next < 0.2m
    let next = 0.2m
  end
  if next > 12m
    let next = 12m
  end
  set drive_last = $drive
  set z_last = $z_now
  set drive = "$&next"
end
echo "steady_passes = $passes"
echo "steady_drive_a = $drive"
echo "steady_re_z_ohm = $z_now"
.endc
.end
