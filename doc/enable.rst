Enable extender (celxo_enable)
==============================

Design
------

Every analog block of the macro runs on ``run``, which ``celxo_enable`` derives
from ``en`` in three parts. A delay holds the falling edge of ``en``, so that the
clock gate shuts in a low phase of ``clk_raw`` before the squarer parks. A rest
timer keeps ``run`` low, once it has fallen, for long enough that the bias
block's wake one-shot and the core's gate node reach their power-down state, so
every rise of ``run`` brings a whole wake pulse. A supply detector holds ``run``
low until the supply is high enough for the bias loop and the one-shot, so that
a power-up with ``en`` already high clears the ready logic and fires the wake
pulse from a working bias.

The three meet in one complex gate and the output inverter::

   run_b = not((en or held) and supply_good and (run or rested))

``run`` follows ``en`` up at once when the other two terms are high, 0.21 to
0.51 ns from ``en`` over the corners. While ``en`` is high, ``held`` and ``run``
keep the gate's terms true, so the timer and the detector play no part in normal
running.

Hold of the falling edge
~~~~~~~~~~~~~~~~~~~~~~~~

The input inverter drives the rppd RD (20 kohm) into the cap_cmim CD (1.1 pF),
and a second inverter senses the node ``slow``. ``held`` stays high for 0.69 RC
after ``en`` falls, 14.3 to 23.4 ns over the corners (table below). The hold
must exceed 1.5 periods of the clock (9.65 ns), because the gate shuts only in
the low phase after the first rising edge of ``clk_raw`` that follows ``en``
falling (Enable and ready logic, Ready logic).

Least low time
~~~~~~~~~~~~~~

When ``run`` falls, the gate's last term is false until ``rested`` rises, so
``run`` stays low even if ``en`` returns. The rest timer charges the cap_cmim CT
(6.7 by 6.7 um, about 70 fF) from the 0.5 by 2 um PMOS MTP, which conducts only
while ``run`` is low, and MTN empties it while ``run`` is high. Two inverters
sense the node ``rest``. The charging current follows the transistors, and so
does the time that the bias block and the core need to return to power-down,
because both are set by transistors discharging capacitors: MNDLYRST and
MNBDLYRST empty CDLY and CBST, MPSTR sets the start-up latch ``st``, MPOFF lifts
``pg``, and the core's MOFF pulls ``gn`` to ``vss``.

The re-arm time below is the time from the fall of ``run`` until ``dly`` and
``bdly`` are below 2% of the supply, ``st`` and ``pg`` above 98% and ``gn`` below
2% (node voltages of a scratch copy of the ``rearm`` deck with ``en`` off for
80 ns, extracted core and bias, commit 61580f2). The least low time is the low
time of ``run`` when ``en`` is low for the hold plus 0.5 ns, from the ``rearm``
bench (five corners, 74 fF and the stand-in loads on ``run``) and from scratch
runs of the cell alone with 100 fF on ``run`` (the crossings), both at commit
a211148.

.. list-table::
   :header-rows: 1

   * - Corner
     - Re-arm (ns)
     - Node that is last
     - Least low time (ns)
     - Ratio
   * - ss_cold
     - 4.82
     - ``st``
     - 8.86
     - 1.84
   * - tt
     - 3.15
     - ``st``
     - 6.23
     - 1.98
   * - ss_hot
     - 5.84
     - ``gn``
     - 10.92
     - 1.87
   * - ff_cold
     - 2.08
     - ``st``
     - 3.83
     - 1.84
   * - ff_hot
     - 2.88
     - ``gn``
     - 5.14
     - 1.78
   * - ss_bcs_cold
     - 4.78
     - ``st``
     - 7.56
     - 1.58
   * - ss_bcs_hot
     - 5.34
     - ``gn``
     - 9.27
     - 1.74
   * - ff_wcs_cold
     - 2.19
     - ``gn``
     - 4.47
     - 2.04
   * - ff_wcs_hot
     - 3.11
     - ``gn``
     - 6.03
     - 1.94
   * - sf_cold_low
     - 3.89
     - ``gn``
     - 6.67
     - 1.71
   * - fs_cold_low
     - 4.01
     - ``st``
     - 6.74
     - 1.68

The least margin is at slow transistors with fast passives (ss_bcs_cold), where
CT is 10% small and the transistors are as slow as at ss_cold. A disable shorter
than the least low time now lengthens the enable time by the difference: the
``wakeup`` bench's case after 30 ns off leaves ``run`` low for 6.2 ns at ss_cold
and 6.8 ns at ss_hot, and now for the least low time.

Supply detector
~~~~~~~~~~~~~~~

The PMOS diode MPA carries the current of the rppd string RT and RA (20 um and
224 um, 0.5 um wide, 127 kohm at tt) through the switch MAS, so
``sense_top`` sits one PMOS gate voltage below ``vdd``. MPL mirrors that current
into ``low_supply``, and MNS, with its gate on the tap ``sense_tap``, pulls
against it. Below the trip point MPL wins and ``low_supply`` is high, and above it
MNS wins. The trip point is about the gate voltage of MPA plus 1.09 times that of
MNS at the string's current, 1.0 V at ss_cold and 0.57 V at ff_hot. The string is
rppd because rhigh's corners (1020 to 1700 ohm/sq) moved a first detector drawn
with rhigh from 1.03 V at ss_cold to 1.14 V at ss_bcs_cold (design notes, Supply
detector above the supply at ss with bcs passives).

MNH, 0.2 um wide beside the 1.3 um of MNS, joins MNS through MHS while the
supply is in range, which lowers the trip point on a falling supply by 25 to
60 mV. The hysteresis keeps supply noise near the trip point from toggling
``run``, and its positive feedback turns the slow crossing of ``low_supply`` into
an edge.

Once ``low_supply`` falls, MDP (0.5 by 4 um) charges CDL (9 by 9 um, about
0.13 pF), and ``supply_good`` rises about 50 ns later at ss_cold and 90 ns later
at ff_hot on a 1 us ramp. The delay lets the supply rise a little further before
the wake pulse. MDN empties CDL at once when the supply falls below the lower trip
point.

While ``en`` is low, MAS opens the string and MPU pulls ``sense_top`` to ``vdd``,
so MPA and MPL are off and MNS holds ``low_supply`` low. The detector then draws
only leakage and reads the supply as in range, so a later ``en`` raises ``run``
at once and the detector starts from the state it confirms. When ``en`` rises
while the supply is still below the trip point, ``run`` can rise until the string
has pulled ``sense_tap`` down, and then stays low for at least the least low
time, so the release at the trip point still brings a whole wake pulse. At tt,
``en`` rising at 0.6 V on a 1 us ramp gave a 17 ns pulse of ``run`` and the
release at 0.91 V (scratch run of the cell alone, commit a211148). With
``en`` high the cell draws 11.8 uA at ss_cold to 16.5 uA at ff_hot at 1.32 V
(``trip`` bench), nearly all of it in the detector. MNS is 1.3 by 1.3 um
because the gate of a 3 by 4 um device, at ``vdd`` while ``en`` is low, leaked
62 nA at ff_hot.

Power-up
~~~~~~~~

With ``en`` tied high, the detector holds ``run`` low through the supply ramp,
and the ready logic clears every register while ``run`` is low, so ``ready`` and
the clock gate are defined before the first edge of ``clk_raw``. At the release
the wake pulse starts from a running supply detector and a bias loop that can
start.

The core's current after a power-up with ``en`` high is right only where the
supply rises little after the wake pulse. The wake pulse sets ``gn`` to ``vbn``
and ``xin`` to ``xout`` at the supply of the moment. As the supply rises further,
``mp`` drives ``xout`` up, ``co`` carries ``xin`` with it and ``ccn`` carries
``gn``, which then returns through ``rbn`` and ``rbp`` over about a microsecond.
The trip point must stay below 1.08 V at every corner, so at a corner with
1.32 V the supply rises by at least 0.24 V after the release, and by 0.53 V
(ff_cold) and 0.75 V (ff_hot) with this detector's trip points. The
specification's wake-up of 100 ns after ``en`` applies to an ``en`` that rises
once the supply has reached its final value.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V
   * - ``en``
     - input
     - enable of the macro, from a standard cell
   * - ``run``
     - output
     - enable of the core, bias, squarer, peak detector and comparator, and the
       ready logic's clear

Results
-------

The figures come from ``signoff sim signoff/celxo.toml BENCH --corner CORNER -j 1``
at commit a211148, with the core and the bias block as extracted from their
layouts (capacitance only, fingers merged) and the enable extender as a
schematic.

The ``rearm`` bench enables the enable extender, core and bias from power-down,
re-enables them after 45 ns off for the reference current, and then holds ``en``
low for the hold plus 0.5, 1 and 2 ns. It measures the hold in a first pass of
the same deck. ``settle_ns`` is the worst case, from ``en`` rising to the last
time the core current leaves a band of 5% around the reference, and a case whose
own final current misses the reference by more than 1% counts as unsettled. The
project row ``rearm_settle`` holds it to 100 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold (ns)
     - ``run`` low (ns)
     - ``settle_ns``
     - CPU (s)
   * - tt
     - 18.25
     - 6.23
     - 70.1
     - 44.9
   * - ss_cold
     - 23.39
     - 8.86
     - 95.1
     - 45.8
   * - ss_hot
     - 23.22
     - 10.92
     - 93.2
     - 39.9
   * - ff_cold
     - 14.31
     - 3.83
     - 54.0
     - 46.6
   * - ff_hot
     - 14.91
     - 5.14
     - 57.4
     - 38.3

At the crossings of slow transistors with fast passives the same bench gives
69.5 ns at ss_bcs_cold and 67.5 ns at ss_bcs_hot, with ``run`` low for 7.60 and
9.31 ns (``signoff sim benches/crossings.toml rearm``, same circuit).

The ``trip`` bench ramps the supply of the cell alone from zero to 1.32 V in
20 us with ``en`` tied high, then down to 0.3 V, and reads the supply where
``run`` rises and falls. The least supply at which the bias loop starts (its
start-up latch releases) and the one-shot fires was found with the supply held
at fixed values and ``run`` raised through a kit buffer (scratch deck of the bias,
core and their loads, commit 61580f2): below it the latch stays set.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip up (V)
     - Trip down (V)
     - Hysteresis (mV)
     - Bias loop and one-shot work from (V)
   * - tt
     - 0.829
     - 0.796
     - 33
     - 0.60
   * - ss_cold
     - 0.994
     - 0.969
     - 25
     - 0.85
   * - ss_hot
     - 0.812
     - 0.770
     - 42
     - 0.60
   * - ff_cold
     - 0.787
     - 0.757
     - 30
     - 0.625
   * - ff_hot
     - 0.572
     - 0.512
     - 61
     - 0.40 or less
   * - ss_bcs_cold
     - 1.025
     - 1.000
     - 25
     - not run
   * - ff_wcs_hot
     - 0.525
     - 0.454
     - 70
     - not run

With ten mismatch samples the trip point spans 0.987 to 1.001 V at ss_cold
(sigma 5.3 mV) and 0.560 to 0.585 V at ff_hot (sigma 9.5 mV). The project rows
``supply_trip_cold`` and ``supply_trip_hot`` hold it between the working supply
of their corner (0.85 V and 0.40 V) and 1.08 V.

The ``powerup`` bench ramps the supply of the enable extender, core and bias
from zero to the corner's supply in 1 us with ``en`` tied high, and reads the core
current against a reference taken after a disable and re-enable at full supply.
``settle_ns`` is counted from the end of the ramp, with the 5% band and 1% test of
the ``rearm`` bench. The project row ``powerup_settle`` holds it to 100 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Release (V)
     - Final error
     - ``settle_ns``
     - CPU (s)
   * - ss_cold
     - 1.055
     - -0.07%
     - 63.8
     - 35.8
   * - ff_hot
     - 0.693
     - +43.2%
     - never
     - 35.1

The row is missed at ff_hot, where the supply rises by 0.63 V after the release
(Power-up above, and the design notes). Scratch copies of the deck with ``run``
released by an ideal source at a chosen supply (commit 61580f2) gave, at ff_hot,
a core current 28% high at the end of the ramp for a release at 1.08 V, 11% for
1.2 V and within 1% for 1.28 V, and at ss_cold within 5% from 50 ns after the end
for a release at 1.0 V and 6.4% high 100 ns after it for 0.97 V. No release at a
fixed trip point below 1.08 V meets the row at both corners.

Records
-------

``make powerup_records`` runs the ``powerup`` bench on a 10 us ramp at ss_cold and
ff_hot and the whole circuit (``benches/powerup_clock.sp``) from a 1 us ramp at
tt, and prints their figures. Both use the extracted core and bias. Results of
the 10 us ramp at commit 1c5f88f (about 2 CPU-minutes each):

.. list-table::
   :header-rows: 1

   * - Run
     - Release (V)
     - Final error
     - ``settle_ns``
   * - ``powerup``, 10 us ramp, ss_cold
     - 0.999
     - +10.9%
     - never
   * - ``powerup``, 10 us ramp, ff_hot
     - 0.583
     - +6.1%
     - never

On the slower ramp the supply rises by 80 mV at ss_cold and 0.74 V at ff_hot
after the release, over 0.7 and 5.6 us, and the core current, 150 ns after the
end of the ramp, is still high by the amounts above.

The whole-circuit run instantiates the top ``celxo`` with the ready logic in
Verilator, as the ``clock`` bench does, ramps the supply to 1.2 V in 1 us with
``en`` tied high, and presets the crystal at its steady motional current for
1.2 V (4.1 mA). The outputs are read against 0.6 V, half the final supply.
Results at commit 892468e (20.5 CPU-minutes):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - release of ``run``
     - 0.757 us, at 0.909 V
   * - ``run`` before the release
     - at most 96 mV, and no fall after it
   * - motional current at the release
     - 4.05 mA
   * - ``amp_ok`` after the release
     - 75 ns
   * - ``ready`` after the release
     - 0.913 us, one rise and no fall
   * - ``ready`` and ``clk_out`` between the release and the rise of ``ready``
     - at most 3 uV
   * - first rise of ``clk_out``
     - 7.13 ns after ``ready``, none before
   * - least high and low time of ``clk_out``, first 40 cycles
     - 3.154 ns and 3.249 ns

Other rows
----------

The least low time lengthens the ``wakeup`` bench's case after 30 ns off at the
slow corners. At commit a211148 it gave 89.48 ns at ss_cold (against 86.9 ns in
the last CI run) and 87.58 ns at ss_hot (against 83.0 ns), the other three cases
87.09 and 83.2 ns. ``powerdown`` at ff_hot gave 2.861 uA against 2.81 uA: the
rest timer, the detector and their inverters add about 49 nA of leakage (cell
alone, 118 nA against 69 nA). With ``en`` high the cell adds 13.7 uA at tt and 1.32 V to the supply current.
