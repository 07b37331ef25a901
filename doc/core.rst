Oscillator core (celxo_core)
============================

Circuit
-------

The core is a complementary inverter in a Pierce network. ``mp`` carries the
inverter's gain with its gate on ``xin``. ``mn`` is a mirror output of the bias
block's ``vbn`` diode, with its gate ``gn`` fed through ``rbn`` and AC-coupled to
``xin`` by the divider ``ccn``, ``cgn``. ``rbp`` holds ``xin`` at the DC level of
``xout``, so ``mp`` is diode-connected at DC and the quiescent current is set by
``mn`` alone, with no current source in series with the inverter. The cascode
``mc`` above ``mn``, with its gate ``vcasc`` at 0.8 vdd from a switched rppd
divider, cuts the output conductance at ``xout``. ``rs`` in series
with ``co`` feeds ``xout`` back to ``xin``. It carries no DC, and above a few
megahertz it is a resistor across the pins that turns the real part of the
impedance positive at low frequency.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - ``vdd``, ``vss``
     - core supply (the macro's ``vdd_core`` rail) and ground
   * - ``xin``, ``xout``
     - crystal pins, inverter input and output
   * - ``vbn``
     - gate of the bias block's reference diode
   * - ``en``
     - enable; low pulls ``gn`` to ``vss`` at once
   * - ``wake``
     - wake pulse; high shorts ``rbn`` and ``rbp`` with transmission gates

Sizing
------

The impedance across the pins, with the node admittances Y1 = jwC1 on ``xin``,
Y2 = jwC2 + gds on ``xout`` and Y3 = jwC3 + 1 / (rs + 1/(jw co)) between them, is

.. math::

   Z = \frac{Y_1 + Y_2 + g_m}{Y_1 Y_2 + Y_3 (Y_1 + Y_2 + g_m)}

where gm = gm_p + k gm_n is the transconductance from ``xin`` to the drain current.
C1 holds ``cin``, the pad, the gate of ``mp``, the divider in series and the
squarer and detector inputs. C2 holds ``cout``, the pad and the drain junctions.
C3 is the crystal's shunt capacitance with the gate-drain coupling of ``mp``.
Without ``rs`` the real part peaks at

.. math::

   g_{m,opt} = \omega \left( \frac{C_1 C_2}{C_3} + C_1 + C_2 \right),
   \qquad
   |\mathrm{Re}\,Z|_{max} = \frac{1}{2 \omega C_3 (1 + C_3 / C_s)},
   \quad C_s = \frac{C_1 C_2}{C_1 + C_2}

and ``rs`` pulls the real part positive below the crossover where gm/(w^2 C1 C2)
falls under ``rs``.

The values follow from the core current, the divider and the two corner
conditions, in this order.

1. Current. ``mn`` is 32 units of the bias diode, so the core draws 1.63 mA at tt
   from the bias block's 50 uA. ``mp`` at 720 um by 0.3 um runs in moderate
   inversion at that current, with gm_p = 20.5 mA/V and a gate capacitance of
   1.2 pF. Doubling its width adds only 28% of gm_p but also 0.4 pF of gate-drain
   coupling to C3, which costs more at the overtone than it gains.
2. Divider. The gm that ``mn`` adds through the divider costs no current, while
   every mA/V more from ``mp`` costs about 80 uA at gm/Id near 12.6 V^-1. The
   divider is therefore four units of ``ccn`` over two of ``cgn`` (one 13 um
   cap_cmim unit), so k = ccn / (ccn + cgn + cgg,n) is 0.39 at tt and 0.35 to
   0.41 over the corners, read from the ratio of ``gn`` to ``xin`` in the ``ac``
   sweep at 155.52 MHz. The effective gm = gm_p + k gm_n is 27.8 mA/V at tt, 21.6
   at ss_hot and 35.6 at ff_cold. k falls at the fast corners, where the
   capacitors are 10% small against a larger cgg,n, and this flattens gm where
   the overtone row sits past its peak. The price is a larger gate swing: ``gn``
   follows ``xin`` at about 0.4 of its amplitude, and the mean current of ``mn``
   rises while the core runs (``running`` prints it).
3. Output conductance. Without ``mc`` the mirror's 0.9 mA/V adds to the 0.37 mA/V
   of ``mp`` at ``xout``, and each mA/V there costs about 10 ohm at the overtone.
   The cascode brings the stack to about 0.08 mA/V (gds,n gds,c / gm,c), so
   gds = 0.45 mA/V at tt. It also keeps the mirror's drain off ``xout``, which
   rises with the supply: with ``mn`` drained straight into ``xout`` the core
   draws 2.29 mA at ff_cold and Re Z at the overtone falls to -59.7 ohm. ``vcasc``
   at 0.8 vdd keeps ``mn`` at 0.25 V of drain voltage and ``mc`` saturated at
   ss_cold, and the switch at the top of the divider lets ``mc`` turn off with
   ``mn`` while disabled.
4. Across-pin capacitance. An impedance sweep of the first core fitted the nodal
   model only with C3 = 2.1 pF (1.5 pF of crystal, the rest gate-drain coupling and
   wiring) and 0.6 to 0.9 pF more on ``xout`` than the drawn capacitors.
5. Overtone. Re Z at 155.52 MHz has two worst corners of opposite kind. At the
   slow corners (ss, wcs passives, 1.08 V) gm is least and the real part is still
   rising with gm. At the fast corners (ff, bcs passives, 1.32 V) gm is highest
   against capacitors 10% below typical and ``rs`` 10% low, so the real part has
   passed its peak against gm and ``rs`` loads the pins more. C1 and C2 raise the
   peak and move it to higher gm, which helps the fast corners and costs the slow
   ones through a lower crossover. ``cin`` of 12 small units (3.1 pF) and ``cout``
   of 10 units of 25 um (9.4 pF) put the two kinds of corner level, at -94.2 ohm
   (ss_hot) and -94.0 ohm (ff_cold).
6. Fundamental. Re Z from 40 to 62 MHz is worst where gm is lowest against ``rs``
   and the capacitors (ss_hot). ``rs`` of 1.65 kohm (rppd, 2 um by 12.6 um) keeps
   the crossover above 62 MHz there with 42 ohm to spare. The larger k raised gm
   at the slow corners by 20%, which is what allowed ``rs`` to rise from 1.6 kohm
   with more margin at the overtone.
7. ``co`` of 16 units of 25 um (15.1 pF) has 260 ohm of reactance at 40 MHz, well
   below ``rs``, so the high-pass corner lies far below the fundamental.

The two corner conditions fix the ratio of ``rs`` to the load capacitors, and the
unit counts were then checked with the ``ac`` bench at the five corners and the
crossings. The spread that is left is the bias's: gm_p moves from 16.0 to 26.6 mA/V
over the corners, of which about 18% comes from the supply (the reference current
rises 15% from 1.08 to 1.32 V and the mirror ratio of ``mn`` 12% more, review D2
and D3). Scratch ``ac`` runs with the unit count of ``mn`` scaled at each corner to
hold the mirror ratio at its typical value gained about 1 ohm at the worst corner,
so the replica cascode that D2 proposes was left out.

Layout
------

.. image:: celxo_core.png

The core is drawn by ``layout/celxo_core.tcl``, a Magic script that places the
kit's device generators and wires them (``make layout``, which writes
``build/layout/celxo_core.gds``). The cell is 175.8 um by 249.2 um.

The transistors sit in two columns along the bottom. ``mp`` is six equal slices of
60 fingers stacked in one column, with ``xin`` and ``vdd`` on metal4 buses to its
left and ``xout`` to its right. ``mn`` and ``mc`` are four slices of 32 fingers
each, stacked in the order n c c n n c c n so that both devices share one centroid.
Every slice has its own guard ring (p-tap for the NMOS, n-tap in the well for the
PMOS), tied beside its source bus. Each slice straps its even source-drain strips
in metal3 below its centre line and its odd strips above it. The gates of ``mn``
(0.5 um) are joined in metal3 because the generator's metal2 gate row is too close
to the strips at that length.

Below the columns, the switches stand in one row over a channel of metal3 tracks,
one a net, reached by metal4 drops. The vss track runs between the ``xin`` and
``xout`` tracks. ``rbn``, ``rbp``, ``rct`` and ``rcb`` lie in rows under the
channel. ``rs`` stands in the gap between ``co`` and ``cout``, so ``fb`` is a
short strap onto the top plates of ``co``.

The capacitors are arrays of unit MIM cells on a grid 2.2 um wider than the plate.
Bottom plates are joined in metal5 across the gaps, and top plates by 4 um
topmetal1 bridges. ``co`` (4 x 4 units of 25 um) sits above the ``xin`` side
with its bottom plate on ``xin``, fed by a row of via4 down the gap between its
first two columns. ``cin``, ``ccn`` and ``cgn`` (6 x 3 units of 13 um) sit
above ``co``. ``cout`` (2 x 5 units of 25 um) sits on the ``xout`` side, and
``cc`` beside the NMOS column. A grounded metal4 and metal5 shield runs between
``co`` and ``cout``, next to the grounded bottom plate of ``cout``. Every port is
labelled on metal in the top cell.

The extraction (``signoff extract signoff/core.toml``) gives these capacitances
on the pins and on the divider node. The routes outside the cell, from the pins to
the pads, stay estimated at 0.15 pF each in ``cells/celxo_wires.spice``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cell area (``celxo_core.area_um2``)
     - 43809 um2
   * - extracted wiring capacitance (``celxo_core.wiring_fF``)
     - 1068 fF
   * - ``xin`` to ``xout``
     - 57 fF
   * - ``xin`` to ``vss``, to ``vdd``
     - 177 fF, 108 fF
   * - ``xout`` to ``vdd``, to ``vss``
     - 117 fF, 75 fF
   * - ``gn`` to ``vss``
     - 111 fF

About 85 fF of the capacitance from ``xin`` to ``vss`` is the bottom plate of
``co``. The layout keeps no ring metal along the gate rows of the column
transistors and gives their metal2 strips only the half under their own strap.
Both measures are described in the design notes (Fundamental margin of the
extracted core).

Results
-------

The ``ac`` bench of the macro, in the clean-clone CI run recorded in the README,
simulates the extracted core with its fingers merged into the drawn multi-finger
devices (design notes, Extracted core too slow for the transients), the extracted
bias and the estimated pin routes. The core current is that of the core rail at
rest.

.. list-table::
   :header-rows: 1

   * - Corner
     - core current (mA)
     - Re Z at 155.52 MHz (ohm)
     - least Re Z 40 to 62 MHz (ohm)
   * - tt
     - 1.63
     - -112.6
     - 267.6
   * - ss_cold
     - 0.86
     - -98.4
     - 46.0
   * - ss_hot
     - 1.47
     - -96.7
     - 32.9
   * - ff_cold
     - 1.98
     - -102.2
     - 435.3
   * - ff_hot
     - 2.66
     - -103.5
     - 389.9

The core's own configuration (``signoff run signoff/core.toml``, SIGNOFF PASS in
the same CI run) judges the extracted core alone in ``benches/core_ac.sp`` on
signoff's own netlist, one device a finger, which carries about 10% more
gate-drain capacitance on ``mp`` than the drawn device. The bench holds the
crystal's 1.5 pF, 1 pF pads, the squarer's and detector's input stages on
``xin``, and the reference diode of the bias block fed with the current that the
extracted bias block gives it in the macro at each corner (30.4 uA at ss_cold to
77.0 uA at ff_hot, 50.6 uA at tt, read through a unit replica of MNVBN at the
operating point of the whole macro with the core and bias extracted, scratch run at
the commit "Results and CI time of the clean-clone run at the last code change").
With these currents the bench's ``vbn`` matches the macro's to 0.1 mV. It has no
pin-route estimate. Its row (at most -75 ohm at 155.52 MHz) gives the figures
below, from ``signoff sim signoff/core.toml ac`` at each corner at the commit
"Model defaults from the model bench's fit at tt with the detector on the extracted
bias", with the detector's input stage at the 29 um R2:

.. list-table::
   :header-rows: 1

   * - Corner
     - Re Z at 155.52 MHz (ohm)
   * - tt
     - -105.3
   * - ss_cold
     - -93.4
   * - ss_hot
     - -92.2
   * - ff_cold
     - -93.2
   * - ff_hot
     - -95.1
