Bias (celxo_bias)
=================

Design
------

A constant-gm loop referenced to a PMOS unit sets the reference current Iref,
about 19 uA at tt. The unit is the unit of the core's MP (``sg13_lv_pmos``
w=8u l=0.3u ng=4, the same length and 2 um finger width, and about the same
current density). The diode MPREF is one unit and MPDEG is four units, and both
share the gate node ``pg``. The source of MPDEG is degenerated to ``vdd`` by the
rppd resistor RSRC (w=1u l=17.5u, 4.57 kohm at tt). The NMOS mirror MNDIO and
MNMIR (w=8u l=2u ng=4) closes the loop, so the gm of MPREF follows 1/R. Iref
itself moves with temperature and process as the PMOS requires (12 to 29 uA
over the corners).

The NMOS mirror is long because its two drains sit at different voltages
(``ng`` against ``pg``), and in weak inversion drain-induced barrier lowering
gave an 18% mirror error at ff_cold with l=0.5 um. With l=2 um the error is
4% at ss and 15% at ff_cold. It rises with the supply and is the largest
remaining cause of the spread of the core's gm (see the table of figures).

``vbn`` is not the loop's own node. MPVBN (2.5 PMOS units) copies the
reference into the unit diode MNVBN (``sg13_lv_nmos`` w=8u l=0.5u ng=4),
whose gate is ``vbn``. It carries 50.6 uA at tt. The core's MN is 32 of these
units, so the core draws about 1.84 mA at tt and its MP carries the current
density of MPREF. Because the loop does not see ``vbn``, the gate network of
the core that the wake switch connects to ``vbn`` cannot pull the loop towards
its zero-current state.

``ibias_pk`` and ``ibias_cmp`` each come from half a PMOS unit (w=4u l=0.3u
ng=2) on ``pg``, about 10 uA at tt and 6.0 to 15.1 uA over the corners. The
squarer is self-biased and takes no bias current.

Wake-up
-------

The one-shot that makes ``wake`` is an rppd of 110 um by 0.5 um and a 1.3 pF
cap_cmim, driven from the buffered enable and sensed by an inverter. A NAND
of the enable and the inverted delay gives ``wake``, so ``wake`` is low
whenever ``en`` is low. rppd was chosen over rhigh for its small temperature
coefficient.

The unit diode alone charges the gate node of the core too slowly at ss_cold.
A boost is therefore added inside the bias. For the first part of the wake
pulse, MPBST (twice MPVBN) adds current to ``vbn`` while two more unit diodes
(MNBST) are switched in parallel with MNVBN. The current density in the
diodes does not change, so ``vbn`` is aimed at its final value during the
boost. A second RC (the same resistor with 0.34 pF) ends
the boost about 20 ns after ``en`` rises. Any step in ``vbn`` from the boost
switches then settles before ``wake`` falls.

While ``en`` is low, MNDLYRST and MNBDLYRST (gates on ``en_b``) discharge CDLY
and CBST. Through RDLY and RBST alone the capacitors would need several times
their 75 ns RC to discharge. The switches empty them to 2% of the supply within
3.1 and 2.4 ns of the fall of ``en`` at ss_cold, and the start-up latch and the
core's gate node reach their power-down state within 4.8 ns. The enable extender
keeps its output low for at least 8.9 ns there once it has fallen (Enable
extender, Least low time), so every rising ``en`` of the block gives a full wake
pulse and boost.

Start-up and power-down
-----------------------

The node ``st`` is pulled high while ``en`` is low. When ``en`` rises, MNKICK
draws current out of the PMOS diode until MNSTS (a quarter of MNDIO) pulls
``st`` low against the weak hold device MPSTH. The inverter on ``st`` then
turns MPSTH off, so the start-up branch latches off. It draws only leakage
until the next power-down (see the table of figures).

While ``en`` is low, ``pg`` is pulled to ``vdd`` and ``ng`` and ``vbn`` to
``vss``, and every mirror output is off. Switches stack the devices that would
otherwise leak with the full supply across them. MNREFSW is in series with
the drain of MPREF. MNDIOSW and MNMIRSW, a matched pair, are in series with the
sources of the NMOS mirror. They are placed in the sources because ``pg`` is
too low at ss_cold for a PMOS switch in the drain of MNMIR to conduct. MNSTSW
does the same for MNSTS.

Layout
------

The layout is drawn by ``layout/celxo_bias.tcl`` (``make layout``) from the
kit's Magic device generators and is written to ``build/layout/celxo_bias.gds``.
Magic leaves EXTBlock off its rppd, so ``scripts/extblock.py`` copies each
resistor's pSD to EXTBlock in the GDS.

.. image:: celxo_bias.png

The PMOS devices sit in one row inside a single n-well with an ntap ring, and
the NMOS devices in a second row with a ptap ring. The three rppd resistors lie
along x below the rows, staggered so that the connections from their ends pass
clear of each other, and CDLY and CBST are placed under them. Every source and
drain is brought up, and every gate down, on a Metal3 riser to a Metal4 track
of its net. Each channel between the rows has one track for each net that it
serves, and a net that reaches more than one channel is joined by a Metal3
strap to the right of the rows. The ports are labelled on their Metal4 tracks.
The rings are tied to ``vdd`` and ``vss`` at both ends.

The matched devices are drawn in units with dummies at both ends of each group.
Dummies have gate, source and drain on their row's supply, and LVS drops them as
shorted devices, so the schematic does not list them.

.. list-table::
   :header-rows: 1

   * - Group
     - Unit
     - Order (common centroid)
   * - MPREF (A), MPDEG (B), MPVBN (C)
     - two 2 um fingers, l = 0.3 um
     - B C B C B A B C B A B C B C B
   * - MNDIO (A), MNMIR (B)
     - two 2 um fingers, l = 2 um
     - A B B A
   * - MNVBN (A), MNBST (B)
     - two 2 um fingers, l = 0.5 um
     - B A B B A B

The block measures 17,673 um\ :sup:`2` with 772 fF of extracted wiring
capacitance (``celxo_bias.area_um2`` and ``celxo_bias.wiring_fF`` of
``signoff run signoff/bias.toml``). Of that wiring, 97 fF is on ``pg``, 109 fF
on ``vbn`` and 73 fF on ``src``, because their tracks run along most of a row.
The same run finds no error in the kit's DRC deck and matches the layout to the
schematic.

Ports
-----

Subcircuit port order: ``vdd vss en vbn wake ibias_pk ibias_cmp``.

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
     - enable from a standard cell, low for power-down
   * - ``vbn``
     - output
     - gate of the unit diode MNVBN, to the core's Rbn and wake switch
   * - ``wake``
     - output
     - one-shot after ``en`` rises, CMOS, drives about 50 fF
   * - ``ibias_pk``, ``ibias_cmp``
     - output
     - PMOS mirror outputs of about Iref / 2, for 0.2 V to ``vdd`` - 0.35 V

Figures
-------

Iref, the ``vbn`` diode current and gm x R of MPREF come from the operating
point of the ac testbench (``signoff sim signoff/celxo.toml ac``) on the
schematic macro, with the core before its cascode was added. R is the voltage
across RSRC divided by its current. The loop gain comes
from ``benches/loop.sp`` (``signoff sim signoff/celxo.toml loop``), which loads
the bias with the whole analog macro. The loop is measured by the
driving-point admittance at ``ng`` with ``pg`` free and then held by a large
capacitor, T = 1 - Y(closed) / Y(dead). A loop near its zero-current state has
almost no loop gain, so the bench reads Iref through a replica of MPREF whose gate
and drain follow ``pg`` through ideal buffers, and prints the gain only for an
Iref between 6 and 57 uA, half the least and twice the largest of the corners.
With the extracted bias it reads 11.9 uA at ss_cold to 28.6 uA at ff_hot, and the
gain peaks are those of the table (``signoff sim signoff/celxo.toml loop`` at each
corner at the commit "Steady drive search stops after the pass that follows a
landed one").

.. list-table::
   :header-rows: 1

   * - Corner
     - Iref (uA)
     - MNVBN (uA)
     - gm x R
     - loop gain peak
   * - tt
     - 19.2
     - 50.6
     - 1.095
     - 0.502
   * - ss_cold
     - 11.9
     - 30.4
     - 1.022
     - 0.518
   * - ss_hot
     - 18.7
     - 48.0
     - 1.009
     - 0.502
   * - ff_cold
     - 21.2
     - 57.9
     - 1.196
     - 0.497
   * - ff_hot
     - 28.6
     - 77.0
     - 1.109
     - 0.490

The wake-up figures below come from the extracted layouts of the core and the
bias, with the other blocks as schematics. The first three columns are from
``signoff sim signoff/celxo.toml wakeup --corner CORNER``. The ``wakeup``
testbench enables the macro from power-down and again after 30, 60 and 150 ns
with ``en`` low, and its ``settle_ns`` is the worst case: the last time the
core's supply current leaves a band of 5% around the final value of the case
from power-down, from ``en`` crossing ``vdd`` / 2. A case counts as unsettled when its own final value
differs from that by more than 1%, or when the core draws less than 9 or more
than 19 times the bias rail current.
The four cases lie within 0.2 ns of each other at every corner except at
ss_cold and ss_hot, where the enable extender's least low time keeps ``run`` low
for 8.9 and 10.9 ns in the case after 30 ns off, against 6.2 and 6.8 ns before,
and delays that case's re-enable. The first column at those two corners is that
case, from commit a211148; the other figures are from the earlier run. The bias rail
current and the core to bias ratio are from the last case, 350 ns after enable.
The last column is ``settle_ns`` of the bias alone (``benches/bias_wakeup.sp`` in
``signoff run signoff/bias.toml``, verdict SIGNOFF PASS), loaded by the core,
squarer, detector and comparator: enable to the ``vbn`` branch current within 5%,
read through a unit replica of MNVBN on ``vbn``. The bias rail itself takes 87 to
105 ns in that run, because it also charges the one-shot's RC.

.. list-table::
   :header-rows: 1

   * - Corner
     - core settles (ns)
     - bias rail (uA)
     - core / bias rail
     - ``vbn`` branch settles, bias alone (ns)
   * - tt
     - 64.6
     - 107.6
     - 15.18
     - 64.8
   * - ss_cold
     - 89.5
     - 66.2
     - 13.16
     - 87.2
   * - ss_hot
     - 87.6
     - 104.2
     - 14.15
     - 83.0
   * - ff_cold
     - 50.8
     - 120.5
     - 16.49
     - 51.0
   * - ff_hot
     - 53.0
     - 162.2
     - 16.48
     - 53.1

At ss_cold the ``vbn`` branch of the bias-alone run leaves its 5% band for the
last time when ``wake`` falls. There the extracted bias gives an 84 ns wake
pulse against 70 ns with the schematic (reruns of the bias-alone deck), and that
difference is most of the slower settling of the extracted layout (see the
design notes).

With ``en`` held low, the schematic block draws 315 nA at ff_hot and 1.6 nA at
tt (a transient of the bias alone with its loads).

With the first delay capacitor of 1 pF, slow transistors with fast passives
(ss with bcs passives, 1.08 V, -40 C) gave a 37.5 ns wake pulse that ended
while ``vbn`` was still rising, and the core current crept into its 5% band
through Rbn only after 249 ns. CDLY is now 1.3 pF, and the same crossing
settles in 51 ns (a scratch copy of the ``wakeup`` deck with bcs passives).

The gm of the core's MP follows 1/R within -16% (ss_cold) and +16%
(ff_cold). The channel-length modulation of MPDEG and MPVBN against MPREF
makes the reference current rise about 15% from 1.08 to 1.32 V. Cascodes in
the loop would remove most of it; the core's impedance rows are met without
them.

The block draws about 108 uA at tt while running (the bias rail column above).
Of that, about 37 uA is in the loop, 51 uA in the ``vbn`` leg and 10 uA in each
of the two outputs (the ac operating point).
The capacitor bottom plates of CDLY and CBST are on ``vss`` and are not in the
cap_cmim model.
