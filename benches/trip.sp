celxo trip: supply at which the enable extender releases run, on a slow ramp with en tied high
.include build/netlist/celxo_enable.spice

.csparam supply={vdd}

* The supply rises from zero to 1.32 V, the top of the range, at every corner, so
* that a trip point above the corner's own supply still reads. It falls to 0.3 V
* again after 2 us for the trip point on the way down.
vdd vdd 0 pwl(0 0 20u 1.32 22u 1.32 30u 0.3)

* en from a kit buffer whose input follows the supply, as if tied high
ven en_src 0 pwl(0 0 20u 1.32 22u 1.32 30u 0.3)
xen_buf en en_src vdd 0 sg13g2_buf_1

* the enable extender alone, with the load of the blocks and the ready logic on run
xdut vdd 0 en run celxo_enable
crun run 0 74f

.control
save vdd run vdd#branch
tran 5n 30u
meas tran trise when v(run)=0.5*v(vdd) rise=last from=0 to=20u
meas tran tfall when v(run)=0.5*v(vdd) fall=1 from=22u
meas tran trip_up_v find v(vdd) at=trise
meas tran trip_down_v find v(vdd) at=tfall
let hysteresis_mv = 1000*(trip_up_v - trip_down_v)
echo "trip_up_v = $&trip_up_v"
echo "trip_down_v = $&trip_down_v"
echo "hysteresis_mv = $&hysteresis_mv"

* supply current of the enabled cell at 1.32 V, most of it the detector's
meas tran idd avg vdd#branch from=21u to=22u
let enabled_ua = -1e6*idd
echo "enabled_ua = $&enabled_ua"
.endc
.end
