celxo amplitude detector: threshold, release and re-enable

vdd vdd 0 {vdd}

* enable from a kit buffer
ven en_drv 0 pwl(0 0 1u 0 1.002u {vdd} 39u {vdd} 39.002u 0 40u 0 40.002u {vdd})
xen_buf en en_drv vdd 0 sg13g2_buf_1

* bias block stand-in, off while en is low
iref pref 0 pwl(0 0 1u 0 1.02u 10u 39u 10u 39.02u 0 40u 0 40.02u 10u)
xmref pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xmpeak ibias_peak pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xmcomp ibias_comp pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1

* xin: 155.52 MHz sine, slow envelope, 50 ohm into 8 pF
venv envelope 0 pwl(0 0 2u 0 22u 0.4 24u 0.4 36u 0.05 36.5u 0.05 37u 0.4 39.2u 0.4 39.25u 0.05 43u 0.05)
bsine source 0 v = 0.6 + v(envelope) * sin(2 * pi * 155.52e6 * time)
rsource source xin 50
cxin xin 0 8p

xpeak vdd 0 en xin ibias_peak hold ref celxo_peak
xcomp vdd 0 en hold ref ibias_comp amp_ok celxo_comparator
xsync sync sync_n 0 amp_ok vdd vdd 0 sg13g2_dfrbp_1

.control
save v(xin) v(amp_ok) v(vdd)
tran 0.25n 43u
meas tran supply avg v(vdd) from=1u to=2u
let half = 0.5 * supply

* threshold on the rising ramp
meas tran t_rise when v(amp_ok)=$&half rise=1 from=2u to=23u
let t_start = t_rise - 20n
meas tran rise_high max v(xin) from=$&t_start to=$&t_rise
meas tran rise_low min v(xin) from=$&t_start to=$&t_rise
let threshold_mv = 500 * (rise_high - rise_low)
echo "threshold_mv = $&threshold_mv"

* release on the falling ramp
meas tran t_fall when v(amp_ok)=$&half fall=1 from=24u to=37u
let t_start = t_fall - 20n
meas tran fall_high max v(xin) from=$&t_start to=$&t_fall
meas tran fall_low min v(xin) from=$&t_start to=$&t_fall
let release_mv = 500 * (fall_high - fall_low)
echo "release_mv = $&release_mv"

* amp_ok after a short power-down with the sine below threshold
meas tran stale_max max v(amp_ok) from=40u to=43u
let stale_ok = stale_max gt half
echo "stale_ok = $&stale_ok"
.endc

.end
