celxo running: small-signal re z from 40 to 62 MHz while the overtone runs
.include cells/celxo_analog.spice
.include cells/celxo_wires.spice
.include benches/crystal.spice

* The motional current of the overtone is a current source across the pins. Its
* amplitude is set so that the core presents -25 ohm, the loss of the overtone arm,
* which is the steady state: the small-signal value at rest and one driven run give
* the secant step to it. Small probe currents at multiples of 1.62 MHz share the
* same window of 96 overtone cycles, so each is read by one DFT.
.param idrive=2m iprobe=20u
.csparam iprobe={iprobe}
.csparam rloss={xtal_r3}

vdd vdd 0 {vdd}
vcore vdd vdd_core 0

ven en_src 0 {vdd}
xen_buf en en_src vdd 0 sg13g2_buf_1

xdut vdd vdd_core vdd 0 en xin xout clk_raw amp_ok celxo_analog

* crystal shunt capacitance and board pads
xcrystal xin xout crystal_static
cpad_xin xin 0 1p
cpad_xout xout 0 1p

* ready logic inputs as loads
xclk_load clk_load_q clk_raw vdd vdd 0 sg13g2_lgcp_1
xamp_load amp_load_q amp_load_qn clk_raw amp_ok vdd vdd 0 sg13g2_dfrbp_1

* overtone drive and probes
idrive xin xout sin(0 {idrive} 155.52e6) ac 1
iprobe1 xin xout sin(0 {iprobe} 40.5e6)
iprobe2 xin xout sin(0 {iprobe} 45.36e6)
iprobe3 xin xout sin(0 {iprobe} 51.84e6)
iprobe4 xin xout sin(0 {iprobe} 56.7e6)
iprobe5 xin xout sin(0 {iprobe} 61.56e6)

.control
save xin xout vcore#branch

* at rest: small-signal re z at the overtone
ac lin 3 155.51e6 155.53e6
let zrest = real(v(xout) - v(xin))
let z0 = zrest[1]
set z0 = "$&z0"

* one driven run, then the secant step to -rloss
set drive = 3m
set pass = 0
repeat 2
  alterparam idrive = $drive
  reset
  tran 40p 1.817284e-6 1.2e-6
  meas tran icore avg vcore#branch from=1.2e-6 to=1.817284e-6
  set core_a = "$&icore"
  let vd = v(xout) - v(xin)
  let vx = v(xin)
  linearize vd vx
  let last = length(time) - 2
  let vw = vd[0,last]
  let xw = vx[0,last]
  let tw = time[0,last]
  let zot = 2*mean(vw*sin(2*pi*155.52e6*tw))/$drive
  if $pass = 0
    let next = $drive*(-rloss - $z0)/(zot - $z0)
    if next < 0.5m
      let next = 0.5m
    end
    if next > 10m
      let next = 10m
    end
    set drive = "$&next"
  end
  set pass = 1
end

* probes and figures at the steady state
let zfund = 1e9
foreach f 40.5e6 45.36e6 51.84e6 56.7e6 61.56e6
  let zp = 2*mean(vw*sin(2*pi*$f*tw))/iprobe
  if zp < zfund
    let zfund = zp
  end
end
let xin_amp_v = 2*sqrt(mean(xw*sin(2*pi*155.52e6*tw))^2 + mean(xw*cos(2*pi*155.52e6*tw))^2)
let core_ma = 1000*$core_a
let drive_ma = 1000*$drive
echo "re_z_ot_rest_ohm = $z0"
echo "re_z_fund_min_ohm = $&zfund"
echo "re_z_ot_steady_ohm = $&zot"
echo "drive_ma = $&drive_ma"
echo "xin_amp_v = $&xin_amp_v"
echo "core_running_ma = $&core_ma"
.endc
.end
