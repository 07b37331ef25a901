celxo amplitude detector: threshold, release and re-enable

vdd vdd 0 {vdd}

* enable from a kit buffer, off for 1 us near the end
ven en_drv 0 pwl(0 0 0.3u 0 0.302u {vdd} 8u {vdd} 8.002u 0 9u 0 9.002u {vdd})
xen_buf en en_drv vdd 0 sg13g2_buf_1

* enable extender and bias block wired as in the macro. The core loads only vbn
* and wake, which carry no detector current, and is left out.
xenable vdd 0 en run celxo_enable
xbias vdd 0 run vbn wake ibias_pk ibias_cmp celxo_bias
cwake wake 0 50f

* xin: 155.52 MHz sine through 50 ohm into 8 pF. The envelope rises at 50 mV/us
* from 100 to 300 mV, the least threshold of the project row to above the largest
* seen, falls to 50 mV at 100 mV/us, then sits at 0.4 V until en falls and drops
* to 50 mV while en is low.
venv envelope 0 pwl(0 0.1 0.5u 0.1 4.5u 0.3 4.7u 0.3 7.2u 0.05 7.3u 0.05 7.4u 0.4 8.2u 0.4 8.25u 0.05 10.5u 0.05)
bsine source 0 v = 0.6 + v(envelope) * sin(2 * pi * 155.52e6 * time)
rsource source xin 50
cxin xin 0 8p

xpeak vdd 0 run xin ibias_pk hold ref celxo_peak
xcomp vdd 0 run hold ref ibias_cmp amp_ok celxo_comparator
xsync sync sync_n 0 amp_ok vdd vdd 0 sg13g2_dfrbp_1

* amplitude hold, loaded by the ready logic's clear gate and its wire
xhold vdd 0 amp_ok amp_held celxo_amplitude_hold
xclear clear run amp_held vdd 0 sg13g2_and2_1
camp_held amp_held 0 20f

.control
save v(xin) v(amp_ok) v(amp_held) v(vdd)
tran 0.25n 10.5u
meas tran supply avg v(vdd) from=0 to=0.3u
let half = 0.5 * supply

* threshold on the rising ramp
meas tran t_rise when v(amp_ok)=$&half rise=1 from=0.5u to=4.7u
let t_start = t_rise - 20n
meas tran rise_high max v(xin) from=$&t_start to=$&t_rise
meas tran rise_low min v(xin) from=$&t_start to=$&t_rise
let threshold_mv = 500 * (rise_high - rise_low)
echo "threshold_mv = $&threshold_mv"

* release on the falling ramp
meas tran t_fall when v(amp_ok)=$&half fall=1 from=4.7u to=7.3u
let t_start = t_fall - 20n
meas tran fall_high max v(xin) from=$&t_start to=$&t_fall
meas tran fall_low min v(xin) from=$&t_start to=$&t_fall
let release_mv = 500 * (fall_high - fall_low)
echo "release_mv = $&release_mv"

* Hold of amp_held after amp_ok falls, read from the last fall of amp_ok, since
* every high moment of amp_ok restarts the hold.
meas tran t_held when v(amp_held)=$&half fall=1 from=4.7u to=7.3u
meas tran t_low when v(amp_ok)=$&half fall=last from=4.7u to=$&t_held
let amp_hold_ns = 1e9 * (t_held - t_low)
echo "amp_hold_ns = $&amp_hold_ns"

* amp_ok after a short power-down with the sine below threshold
meas tran stale_max max v(amp_ok) from=9u to=10.5u
let stale_ok = stale_max gt half
echo "stale_ok = $&stale_ok"
.endc

.end
