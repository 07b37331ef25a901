celxo threshold: amplitude at xin where amp_ok rises, short ramp for mismatch samples

vdd vdd 0 {vdd}

* enable from a kit buffer
ven en_drv 0 pwl(0 0 50n 0 52n {vdd})
xen_buf en en_drv vdd 0 sg13g2_buf_1

* enable extender and bias block wired as in the macro. The core loads only vbn
* and wake, which carry no detector current, and is left out.
xenable vdd 0 en run celxo_enable
xbias vdd 0 run vbn wake ibias_pk ibias_cmp celxo_bias
cwake wake 0 50f

* xin: 155.52 MHz sine through 50 ohm into 8 pF, at 0.3 V when en rises, near the
* least steady amplitude of the macro, then held at 80 mV while amp_ok falls, then
* a ramp of 100 mV/us, twice the amp bench's
venv envelope 0 pwl(0 0.3 0.2u 0.3 0.25u 0.08 0.7u 0.08 2.5u 0.26)
bsine source 0 v = 0.6 + v(envelope) * sin(2 * pi * 155.52e6 * time)
rsource source xin 50
cxin xin 0 8p

xpeak vdd 0 run xin ibias_pk hold ref celxo_peak
xcomp vdd 0 run hold ref ibias_cmp amp_ok celxo_comparator
xsync sync 0 amp_ok vdd vdd 0 sg13g2_dfrbpq_1

* amplitude hold, loaded by the ready logic's clear gate and its wire
xhold vdd 0 amp_ok amp_held celxo_amplitude_hold
xclear clear run amp_held vdd 0 sg13g2_and2_1
camp_held amp_held 0 20f

.control
save v(xin) v(amp_ok) v(amp_held) v(vdd) v(en)
tran 0.25n 2.5u
meas tran supply avg v(vdd) from=0 to=50n
let half = 0.5 * supply

* detector delay: en to amp_ok with the amplitude above threshold
meas tran t_en when v(en)=$&half rise=1
meas tran t_detect when v(amp_ok)=$&half rise=1 to=0.2u
let detect_ns = 1e9 * (t_detect - t_en)
echo "detect_ns = $&detect_ns"

* threshold on the ramp
meas tran t_rise when v(amp_ok)=$&half rise=1 from=0.7u
let t_start = t_rise - 20n
meas tran rise_high max v(xin) from=$&t_start to=$&t_rise
meas tran rise_low min v(xin) from=$&t_start to=$&t_rise
let threshold_mv = 500 * (rise_high - rise_low)
echo "threshold_mv = $&threshold_mv"

* amp_ok must be low while the sine sits below threshold
meas tran early_max max v(amp_ok) from=0.6u to=0.7u
let early_ok = early_max gt half
echo "early_ok = $&early_ok"

* Hold of amp_held after amp_ok falls, read from the last fall of amp_ok, since
* every high moment of amp_ok restarts the hold.
meas tran t_held when v(amp_held)=$&half fall=1 from=0.2u to=0.7u
meas tran t_low when v(amp_ok)=$&half fall=last from=0.2u to=$&t_held
let amp_hold_ns = 1e9 * (t_held - t_low)
echo "amp_hold_ns = $&amp_hold_ns"
.endc

.end
