celxo threshold: amplitude at xin where amp_ok rises, short ramp for mismatch samples

vdd vdd 0 {vdd}

* enable from a kit buffer
ven en_drv 0 pwl(0 0 0.1u 0 0.102u {vdd})
xen_buf en en_drv vdd 0 sg13g2_buf_1

* bias block stand-in, off while en is low
iref pref 0 pwl(0 0 0.1u 0 0.12u 10u)
xmref pref pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xmpeak ibias_peak pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xmcomp ibias_comp pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1

* xin: 155.52 MHz sine held at 60 mV while the detector settles, then a ramp of
* 100 mV/us, five times the amp bench's, through 50 ohm into 8 pF
venv envelope 0 pwl(0 0.06 1u 0.06 3.4u 0.3)
bsine source 0 v = 0.6 + v(envelope) * sin(2 * pi * 155.52e6 * time)
rsource source xin 50
cxin xin 0 8p

xpeak vdd 0 en xin ibias_peak hold ref celxo_peak
xcomp vdd 0 en hold ref ibias_comp amp_ok celxo_comparator
xsync sync 0 amp_ok vdd vdd 0 sg13g2_dfrbpq_1

.control
save v(xin) v(amp_ok) v(vdd)
tran 0.25n 3.3u
meas tran supply avg v(vdd) from=0.5u to=0.6u
let half = 0.5 * supply

meas tran t_rise when v(amp_ok)=$&half rise=1 from=1u
let t_start = t_rise - 20n
meas tran rise_high max v(xin) from=$&t_start to=$&t_rise
meas tran rise_low min v(xin) from=$&t_start to=$&t_rise
let threshold_mv = 500 * (rise_high - rise_low)
echo "threshold_mv = $&threshold_mv"

* amp_ok must stay low while the sine sits below threshold
meas tran early_max max v(amp_ok) from=0.5u to=1u
let early_ok = early_max gt half
echo "early_ok = $&early_ok"
.endc

.end
