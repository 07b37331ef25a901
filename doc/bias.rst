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

``ibias_sq``, ``ibias_pk`` and ``ibias_cmp`` each come from half a PMOS unit
(w=4u l=0.3u ng=2) on ``pg``, about 10 uA at tt and 6.0 to 15.1 uA over the
corners.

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

Ports
-----

Subcircuit port order: ``vdd vss en vbn wake ibias_sq ibias_pk ibias_cmp``.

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
   * - ``ibias_sq``, ``ibias_pk``, ``ibias_cmp``
     - output
     - PMOS mirror outputs of about Iref / 2, for 0.2 V to ``vdd`` - 0.35 V

Figures
-------

Iref, the ``vbn`` diode current and gm x R of MPREF come from the operating
point of the ac testbench (``signoff sim signoff/celxo.toml ac``) on the
schematic macro, with the core before its cascode was added. R is the voltage
across RSRC divided by its current. The settling time is the ``wakeup``
testbench's ``settle_ns`` (``signoff sim signoff/celxo.toml wakeup``) with the
present schematics: the last time the core's supply current leaves a band of 5%
around its final value, from ``en`` crossing ``vdd`` / 2. The loop gain comes
from ``benches/loop.sp`` (``signoff sim signoff/celxo.toml loop``), which loads
the bias with the whole analog macro. The loop is measured by the
driving-point admittance at ``ng`` with ``pg`` free and then held by a large
capacitor, T = 1 - Y(closed) / Y(dead).

.. list-table::
   :header-rows: 1

   * - Corner
     - Iref (uA)
     - MNVBN (uA)
     - gm x R
     - core settles (ns)
     - loop gain peak
   * - tt
     - 19.2
     - 50.6
     - 1.095
     - 57.8
     - 0.502
   * - ss_cold
     - 11.9
     - 30.4
     - 1.022
     - 70.6
     - 0.518
   * - ss_hot
     - 18.7
     - 48.0
     - 1.009
     - 72.7
     - 0.502
   * - ff_cold
     - 21.2
     - 57.9
     - 1.196
     - 46.1
     - 0.497
   * - ff_hot
     - 28.6
     - 77.0
     - 1.109
     - 48.3
     - 0.490

``vbn`` settles at every corner before ``wake`` falls. With ``en`` held low,
the block draws 315 nA at ff_hot and 1.6 nA at tt (a transient of the bias
alone with its loads).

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

The block draws about 117 uA at tt while running (37 uA in the loop, 51 uA
in the ``vbn`` leg and three outputs of 10 uA, from the ac operating point).
The capacitor bottom plates of CDLY and CBST are on ``vss`` and are not in the
cap_cmim model.
