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
and a second inverter senses the node ``slow``. CD returns to ``vdd``, so
``slow`` starts at the supply and ``held`` low when the supply comes up, and
``run`` stays low through a power-up with ``en`` low. With CD on ``vss``, as
before, ``held`` read high until RD had charged CD, and a 1 us ramp with ``en``
low raised ``run`` to 0.58 V at tt (scratch run of the cell alone). ``held`` stays high for 0.69 RC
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
sense the node ``rest``. From a zero state ``rested`` is low, so ``run`` rises
one least low time after the supply appears at the earliest (6.0 ns at tt,
8.5 ns at ss_cold and 10.5 ns at ss_hot with ``en`` rising at 5 ns, the start of
the transient benches that use ``uic``). The charging current follows the transistors, and so
does the time that the bias block and the core need to return to power-down,
because both are set by transistors discharging capacitors: MNDLYRST and
MNBDLYRST empty CDLY and CBST, MPSTR sets the start-up latch ``st``, MPOFF lifts
``pg``, and the core's MOFF pulls ``gn`` to ``vss``.

The re-arm time below is the time from the fall of ``run`` until ``dly`` and
``bdly`` are below 2% of the supply, ``st`` and ``pg`` above 98% and ``gn`` below
2% (node voltages of a scratch copy of the ``rearm`` deck with ``en`` off for
80 ns, extracted core and bias, commit 61580f2). The least low time is the low
time of ``run`` when ``en`` is low for the hold plus 0.5 ns, from the ``rearm``
bench (five corners, 74 fF and the stand-in loads on ``run``, commit 36cf3d4)
and from scratch runs of the cell alone with 100 fF on ``run`` (the crossings,
commit a211148, whose rest timer is the same).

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
     - 8.87
     - 1.84
   * - tt
     - 3.15
     - ``st``
     - 6.24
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

While ``low_supply`` is high, MDP holds the node ``pending`` at ``vdd``. Once it
falls, MDN (0.15 by 9 um) empties CDL (9 by 9 um, about 0.12 pF), and
``supply_good``, the inverse of ``pending``, rises about 44 ns later at ss_cold
and 58 ns later at ff_hot on a 1 us ramp. The delay lets the supply rise a little
further before the wake pulse. MDP charges CDL at once when the supply falls below
the lower trip point. A zero state reads as in range, so the delay adds nothing
to a start from zero at full supply.

While ``en`` is low, MAS opens the string, MPU pulls ``sense_top`` to ``vdd`` so
that MPA and MPL are off, and MCL holds ``low_supply`` low. MPU is 2 um wide so
that ``sense_top`` is up within the 5 ns before ``en`` rises in a start from zero. The detector then draws
only leakage and reads the supply as in range, so a later ``en`` raises ``run``
at once and the detector starts from the state it confirms. When ``en`` rises
while the supply is still below the trip point, ``run`` can rise until the string
has pulled ``sense_tap`` down, and then stays low for at least the least low
time, so the release at the trip point still brings a whole wake pulse. On a 1 us ramp,
``en`` rising at 0.6 V gave a 49 ns pulse of ``run`` and the release at 0.90 V at
tt, and ``en`` rising at 0.54 V a 40 ns pulse at 0.64 V and the release at
1.053 V at ss_cold (scratch runs of the cell alone, commit 36cf3d4). With
``en`` high the cell draws 11.8 uA at ss_cold to 16.5 uA at ff_hot at 1.32 V
(``trip`` bench), nearly all of it in the detector. MNS is 1.3 by 1.3 um
and MDN 0.15 um wide because their gates sit at ``vdd`` while ``en`` is low, and
the gate of a 3 by 4 um device leaked 62 nA at ff_hot.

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

A power-up wake that held the core's wake switches closed from the release
until a 1 us ramp had ended was tried twice and withdrawn. A capacitor charged
while the detector held ``run`` low and decayed through a resistor after the
release, and its wake was ORed with the bias block's onto the core's ``wake``
input. The core then sat at its bias point through the rest of the ramp, but
the switches' opening moves the core current by more than 5% at ff_hot, and with
a fixed wake length that opening comes later than 100 ns after the ramp there.
The results are in the design notes (Power-up wake past the end of the ramp).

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
at commit 36cf3d4 (``trip`` at 5cb3511, with its 5 ns step), with the core and the
bias block as extracted from their layouts (capacitance only, fingers merged) and
the enable extender as a schematic.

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
     - 18.26
     - 6.24
     - 70.1
     - 30.8
   * - ss_cold
     - 23.40
     - 8.87
     - 95.1
     - 36.4
   * - ss_hot
     - 23.24
     - 10.92
     - 93.2
     - 29.7
   * - ff_cold
     - 14.32
     - 3.83
     - 54.0
     - 35.6
   * - ff_hot
     - 14.91
     - 5.14
     - 57.4
     - 34.5

At the crossings of slow transistors with fast passives the same bench gives
69.5 ns at ss_bcs_cold and 67.5 ns at ss_bcs_hot, with ``run`` low for 7.60 and
9.31 ns (``signoff sim benches/crossings.toml rearm``, commit 66f5341, the same
extender with its earlier detector).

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
     - 0.828
     - 0.796
     - 32
     - 0.60
   * - ss_cold
     - 0.992
     - 0.969
     - 23
     - 0.85
   * - ss_hot
     - 0.809
     - 0.769
     - 40
     - 0.60
   * - ff_cold
     - 0.787
     - 0.756
     - 30
     - 0.625
   * - ff_hot
     - 0.567
     - 0.509
     - 58
     - 0.40 or less
   * - ss_bcs_cold
     - 1.023
     - 1.001
     - 22
     - not run
   * - ff_wcs_hot
     - 0.516
     - 0.453
     - 63
     - not run

With ten mismatch samples the trip point spans 0.986 to 0.999 V at ss_cold and
0.554 to 0.581 V at ff_hot (sigma 7.1 mV there). The project rows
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
     - 1.053
     - -0.09%
     - 62.1
     - 31.4
   * - ff_hot
     - 0.651
     - +42.1%
     - never
     - 37.8

The row is missed at ff_hot, where the supply rises by 0.67 V after the release
(Power-up above, and the design notes). Scratch copies of the deck with ``run``
released by an ideal source at a chosen supply (commit 61580f2) gave, at ff_hot,
a core current 28% high at the end of the ramp for a release at 1.08 V, 11% for
1.2 V and within 1% for 1.28 V, and at ss_cold within 5% from 50 ns after the end
for a release at 1.0 V and 6.4% high 100 ns after it for 0.97 V. No release at a
fixed trip point below 1.08 V meets the row at both corners.

The bench as it stands (commit 48d0963, whose circuits are those of 36cf3d4)
gives 62.7 ns and -0.14% at ss_cold and +42.3%, never, at ff_hot. The two tries
of a power-up wake (Power-up above) ran it with ``en`` held high for 2.5 us
(first try, commit 5ed5872) and 1.5 us (second try, commit 289c224) after the
ramp. The excursion is the largest step of the core current, against the
reference, within a few nanoseconds of the end of the power-up wake.

.. list-table::
   :header-rows: 1

   * - Try
     - Corner
     - Wake after the release (us)
     - Excursion at its end
     - Final error
     - ``settle_ns``
   * - first
     - ss_cold
     - more than 2.52
     - +36%
     - -2.04%
     - never
   * - first
     - ff_hot
     - 0.60
     - +24%
     - -0.96%
     - 95.9
   * - second
     - ss_cold
     - 1.42
     - -3.1% to +0.7%
     - -0.71%
     - 36.9
   * - second
     - ff_hot
     - 0.79
     - +5.3%
     - -0.58%
     - 293.4

Records
-------

``make powerup_records`` runs the ``powerup`` bench on a 10 us ramp at ss_cold and
ff_hot and the whole circuit (``benches/powerup_clock.sp``) from a 1 us ramp at
tt, and prints their figures. Both use the extracted core and bias. Results of
the 10 us ramp at commit 5cb3511 (1.5 to 1.7 CPU-minutes each):

.. list-table::
   :header-rows: 1

   * - Run
     - Release (V)
     - Final error
     - ``settle_ns``
   * - ``powerup``, 10 us ramp, ss_cold
     - 0.996
     - +10.6%
     - never
   * - ``powerup``, 10 us ramp, ff_hot
     - 0.574
     - +6.1%
     - never

On the slower ramp the supply rises by 84 mV at ss_cold and 0.75 V at ff_hot
after the release, over 0.8 and 5.7 us, and the core current, 150 ns after the
end of the ramp, is still high by the amounts above.

The whole-circuit run instantiates the top ``celxo`` with the ready logic in
Verilator, as the ``clock`` bench does, ramps the supply to 1.2 V in 1 us with
``en`` tied high, and presets the crystal at its steady motional current for
1.2 V (4.1 mA). The outputs are read against 0.6 V, half the final supply.
Results at commit 36cf3d4 (19.3 CPU-minutes):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - release of ``run``
     - 0.749 us, at 0.898 V
   * - ``run`` before the release
     - at most 125 mV, and no fall after it
   * - motional current at the release
     - 4.05 mA
   * - ``amp_ok`` after the release
     - 74 ns
   * - ``ready`` after the release
     - 0.908 us, one rise and no fall
   * - ``ready`` and ``clk_out`` between the release and the rise of ``ready``
     - at most 3.2 uV
   * - first rise of ``clk_out``
     - 7.13 ns after ``ready``, none before
   * - least high and low time of ``clk_out``, first 40 cycles
     - 3.129 ns and 3.273 ns

Other rows
----------

The least low time lengthens the ``wakeup`` bench's case after 30 ns off at the
slow corners. At commit 36cf3d4 it gave 89.49 ns at ss_cold (against 86.9 ns in
the last CI run) and 87.59 ns at ss_hot (against 83.0 ns), the other three cases
87.10 and 83.2 ns. ``powerdown`` at ff_hot gave 2.875 uA against 2.81 uA: the
rest timer, the detector and their inverters add about 64 nA of leakage (cell
alone, 133 nA against 69 nA, commit d7fb0d7). With ``en`` high the cell adds 13.7 uA at tt and 1.32 V to the supply current.
