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
``build/layout/celxo_core.gds``). The cell is 175.8 um by 249.2 um (43809 um2).
The wide returns described below were drawn inside the same outline, so the size
and area did not change with them.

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
labelled on metal in the top cell, ``vss`` on the metal5 sheet over the NMOS
column and the other three pins on their metal4 buses at the height of the
transistor columns.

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
     - 1173 fF
   * - ``xin`` to ``xout``
     - 68 fF
   * - ``xin`` to ``vss``, to ``vdd``
     - 186 fF, 113 fF
   * - ``xout`` to ``vdd``, to ``vss``
     - 123 fF, 100 fF
   * - ``gn`` to ``vss``
     - 120 fF

About 85 fF of the capacitance from ``xin`` to ``vss`` is the bottom plate of
``co``. The layout keeps no ring metal along the gate rows of the column
transistors and gives their metal2 strips only the half under their own strap.
Both measures are described in the design notes (Fundamental margin of the
extracted core).

The capacitances above are the sums of Magic's coupling capacitors between each
pair of nets in ``build/extracted/celxo_core.spice`` at the commit "Core: metal5
over the xin bus into the foot of co".

Signal returns and pin wiring
-----------------------------

The overtone current circulates from ``xout`` through ``cout`` to ``vss`` and
from ``vss`` through ``cin`` back to ``xin``, and the transistors' signal current
returns through the source of ``mn`` and the source of ``mp``. ``cout`` has
109 ohm of reactance at 155.52 MHz, so resistance in series with it comes off the
negative real part at a large fraction of an ohm per ohm. The fundamental margin
is just as sensitive to resistance in series with ``rs``: 43 ohm added to
``rs`` in the capacitance-only ``core_ac`` deck at ss_cold moved the least Re Z
from 40 to 62 MHz from +3.0 ohm to -8.9 ohm (rerun by hand of the deck that
``signoff run signoff/core.toml`` left at the commit "Core: metal5 over the xin
bus into the foot of co"). These paths are therefore drawn wide and with via
arrays:

* The bottom plates of ``cout``, ``cin``, ``cgn`` and ``cc`` are one metal5
  sheet. ``cin`` and ``cgn`` join the plate of ``cout`` through a strap 21 um
  wide above the shield, ``cc`` through a 14 um extension of its own plate, and
  the foot of ``cout``'s plate runs on as a sheet 29.5 um wide over the NMOS
  column, which carries the ``vss`` label.
* Every ``mn`` slice covers its source strap with a metal4 strap, with a via3 on
  every source strip and a row of via4 into that sheet.
* The drain straps of ``mp`` and ``mc`` end in a metal3 plate 9.3 um wide beside
  the PMOS column, lifted by via arrays through metal4 and metal5 plates to a
  topmetal1 strap 5.5 um wide that enters the lowest top plate of ``cout``.
* The ``xin`` bus is 6.4 um wide in metal4 with metal5 over it, joined into the
  foot of ``co``'s bottom plate, and the top plates of ``cin`` take four topmetal1
  stubs with 24 TopVia1 each from the top edge of that plate.
* Both ends of ``rs`` carry arrays of 12 to 16 via2, via3 and via4 and of 4 or 6
  TopVia1, and its foot rises to the ``xout`` strap.
* ``mp`` covers its source straps with metal4, with a via3 on every source strip,
  into a ``vdd`` bus 6.5 um wide.

TopMetal2 is not used. The bottom plates lie in metal5 under the MIM layer and
topmetal1 over the arrays carries the top plates, so the returns stay in metal5,
which joins the plates without a via. A TopVia1 cannot land on a bottom plate
inside an array, because the 2.2 um gap between units is narrower than the
1.64 um least topmetal1 width plus 0.6 um of topmetal1 spacing to the MIM on
each side. No metal is widened over the drain straps of ``mp``: a metal4 strap
there added 36 fF from ``xout`` to ``vdd`` and cost about 1.5 ohm of the
fundamental margin at ss_hot (macro ``ac`` bench) for about 0.25 ohm less
resistance by hand count.

The table gives the resistance of each path from the drawn geometry. Sheet and
via resistances are the typical values of the SG13G2 Process Specification
(Rev. 1.2, section 2.13 Resistances and section 2.14 Contact and Via
Resistances): 88 mohm/sq for Metal2 to Metal5 (103 at most), 18 mohm/sq for
TopMetal1 (21 at most), 9 ohm for each Via2 to Via4 (20 at most) and 2.2 ohm for
each TopVia1 (4 at most). The kit's Magic extraction rules hold the same typical
values. Squares are counted along each segment. Where current is collected
evenly along a plate or strap, the segment counts as its length over three times
its width. Via counts are taken from the written GDS. The generators' own
contacts and via1 belong to the devices and are not counted. The ends are the
labelled ports (``vss`` on the metal5 sheet, ``xin`` and ``xout`` on their metal4
buses, all at y = 20 um).

.. list-table::
   :header-rows: 1

   * - Path
     - Segments
     - Squares or vias
     - Ohm (typical)
     - Ohm (at the maxima)
   * - ``cout`` bottom plates to ``vss``
     - metal5 plate sheet, 53.4 um by 135 um collected evenly, then metal5 sheet over
       the NMOS column, entered over 16.6 um, 26.5 um to the label
     - 0.84 sq, 1.6 sq
     - 0.21
     - 0.25
   * - ``cin`` bottom plates to ``vss``
     - metal5 plate sheet, 59.8 um by 44.6 um collected evenly, then strap 30 um by
       21 um, then plate of ``cout``, 124 um by 53.4 um, then sheet over the column
     - 0.45 sq, 1.43 sq, 2.32 sq, 1.6 sq
     - 0.51
     - 0.60
   * - ``cgn`` bottom plates to ``vss``
     - metal5 along the top rows of the small array, 68 um by about 35 um, then strap,
       then plate of ``cout``, then sheet over the column
     - 1.94 sq, 1.43 sq, 2.32 sq, 1.6 sq
     - 0.64
     - 0.75
   * - ``cc`` bottom plates to ``vss``
     - metal5 plate and extension, 29.3 um by 14.2 um, then foot of ``cout``'s plate,
       26.5 um across about 20 um, then sheet over the column
     - 2.06 sq, 1.33 sq, 1.6 sq
     - 0.44
     - 0.51
   * - ``mn`` sources to ``vss``
     - one via2 and one via3 on each of 68 source strips, then via4 rows, then sheet over
       the column to the label
     - 68 x (2 vias), 240 via4, 0.3 sq
     - 0.33
     - 0.70
   * - ``xout`` to ``cout`` top plates
     - metal4 and metal5 plates in parallel, 9.3 um wide, 20 um, then TopVia1, then
       topmetal1 strap, 30 um by 5.5 um, then topmetal1 of the top plates, two
       columns 24.6 um wide over 135 um collected evenly
     - 1.08 sq, 50 TopVia1, 5.45 sq, 0.92 sq
     - 0.25
     - 0.33
   * - ``mp`` drains to ``xout``
     - one via2 on each of 180 drain strips, then six metal3 drain straps 0.56 um wide,
       39.4 um collected evenly and 1.5 um on, then via3 array, then metal4 and metal5
       plates to the label
     - 180 via2, 4.4 sq, 1242 via3, 0.4 sq
     - 0.48
     - 0.62
   * - ``xin`` to ``cin`` top plates
     - metal4 and metal5 bus in parallel, 6.4 um wide, 26.5 um, then via4 along the
       bus, then bottom plate of ``co``, about 108 um over 60 um, then TopVia1, then four
       topmetal1 stubs 6 um by 6.8 um
     - 2.07 sq, 1140 via4, 1.8 sq, 96 TopVia1, 0.28 sq
     - 0.38
     - 0.46

The nodal solve of the resistance-extracted netlist below gives lower figures for
the plates (0.13 ohm for ``cout``'s bottom plates, 0.25 for ``cin``, 0.38 for
``cgn``, 0.28 for ``cc``, 0.29 from ``xout`` to the top plates of ``cout`` and
0.27 from ``xin`` to those of ``cin``), because it lets current spread where the
hand count takes the narrowest width. For the sources of ``mn`` it gives
0.55 ohm, more than the hand count, and still under 1 ohm. Each end of ``rs``
adds about 2.2 ohm of via2 to TopVia1 and 1.8 ohm of the generator's five via1 to
the 1.65 kohm resistor. The solve gives 6.8 ohm from the foot of ``rs`` to the
``xout`` port and 6.7 ohm from its head to the top plates of ``co``, against
45 ohm and 34 ohm with the single-cut stacks drawn before.

One resistance extraction of the redrawn core was run outside CI at ss_cold,
where the core alone has the least margin, and one more at ss_hot: a copy of
``signoff/core.toml`` under ``build/`` with ``parasitics = "rc"`` on the cell and
the ``ac`` bench alone, run with ``signoff sim CONFIG ac --corner CORNER -j 1`` at
the commit "Core: metal5 over the xin bus into the foot of co". The
capacitance-only figures come from ``signoff run signoff/core.toml`` at the same
commit, and the earlier ones from the same two commands at the commit "Results and
CI time of the clean-clone run at the last code change".

.. list-table::
   :header-rows: 1

   * - ``core_ac``, extracted core
     - Re Z at 155.52 MHz (ohm)
     - least Re Z 40 to 62 MHz (ohm)
   * - ss_cold, capacitance only
     - -86.2
     - +3.0
   * - ss_cold, resistance and capacitance
     - -85.4
     - -8.6
   * - ss_cold, resistance and capacitance, resistors above 1 kohm shorted
     - -85.5
     - -1.7
   * - ss_hot, capacitance only
     - -89.2
     - +15.3
   * - ss_hot, resistance and capacitance
     - -88.2
     - +3.1
   * - ss_cold before the redraw, capacitance only
     - -86.5
     - +5.5
   * - ss_cold before the redraw, resistance and capacitance
     - -19.1
     - +7.3

The resistance of the redrawn wiring costs 0.9 ohm at the overtone at ss_cold
and 1.0 ohm at ss_hot. The least Re Z from 40 to 62 MHz, which this deck prints
without a row and without pin routes, loses about 12 ohm at both corners. It falls
where gm is least against ``rs``, so source and gate resistance, which lower the
effective gm, and resistance in series with ``rs`` both cost it. Keeping the
extracted resistance of one net at a time at ss_cold, with every other net
shorted, puts 0.6 ohm of the overtone's loss on ``vss`` and 0.4 ohm on ``vdd``,
and 3.0 ohm of the fundamental's loss on ``vss``, about 2 ohm each on ``vdd``,
``gn``, ``xout`` and ``fb`` (between ``rs`` and ``co``) and 0.4 ohm on ``xin``.
The macro's fundamental row is simulated without resistance and holds by 5.0 ohm
at ss_hot (design notes, Netlist form of the drawn devices), less than this loss,
so it is not shown to hold with the wiring's resistance. About 7 ohm of the loss
at ss_cold disappears when every extracted resistor above 1 kohm is shorted (1963
of them, on every net), and the overtone does not move (design notes, Thin signal
returns).

Results
-------

The ``ac`` bench of the macro, in the clean-clone CI run recorded in the README
(before the wide returns), simulates the extracted core with its fingers merged
into the drawn multi-finger devices (design notes, Extracted core too slow for the transients), the extracted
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

With the wide returns (commit "Core: metal5 over the xin bus into the foot of
co"), ``signoff sim signoff/celxo.toml ac --corner ss_hot -j 1`` gave -96.4 ohm at
155.52 MHz (-96.7 ohm before, at the commit "Results and CI time of the
clean-clone run at the last code change", in the same command) and +30.0 ohm of
least Re Z from 40 to 62 MHz (+32.9 ohm before). The fundamental lost 2.9 ohm to
the pin capacitance that the wider metal adds, mostly on ``xout`` (100 fF to
``vss`` against 75 fF before). At ff_cold the same command gave -102.5 ohm
(-102.2 before) and -68.0 ohm at 259.2 MHz (-68.2 before). The other corners
were not rerun.

The merged netlist now keeps every device at ``pre_layout=1``, the kit's own
device capacitance, because Magic adds less than half of what ``pre_layout=0``
leaves to the extractor (design notes, Netlist form of the drawn devices). The
same command at the commit "Merged extraction keeps the kit's device capacitance
(pre_layout=1); make slice compares one slice of mp in each netlist form"
(349eaac) gave -90.2 ohm at 155.52 MHz and +5.0 ohm from 40 to 62 MHz at ss_hot,
and -91.5 and +14.5 ohm at ss_cold. The table above predates both changes.

The core's own configuration (``signoff run signoff/core.toml``) judges the extracted core alone in ``benches/core_ac.sp`` on
signoff's own netlist, one device a finger at ``pre_layout=0``, which carries
about 8% less gate-drain capacitance on ``mp`` than the macro's merged netlist at
``pre_layout=1`` (``make slice``, design notes, Netlist form of the drawn devices).
The bench holds the
crystal's 1.5 pF, 1 pF pads, the squarer's and detector's input stages on
``xin``, and the reference diode of the bias block fed with the current that the
extracted bias block gives it in the macro at each corner (30.4 uA at ss_cold to
77.0 uA at ff_hot, 50.6 uA at tt, read through a unit replica of MNVBN at the
operating point of the whole macro with the core and bias extracted, scratch run at
the commit "Results and CI time of the clean-clone run at the last code change").
With these currents the bench's ``vbn`` matches the macro's to 0.1 mV. It has no
pin-route estimate. Its row (at most -75 ohm at 155.52 MHz) gives the figures
below, from ``signoff run signoff/core.toml`` (SIGNOFF PASS) with the wide returns,
these currents and the detector's input stage at the 29 um R2, at the commit
"Merge branch 'wt-benches'" (4d51249), in the clean-clone CI run that the README
records. The least Re Z from 40 to 62 MHz is printed by the deck but judged by no
row of this configuration. The earlier figures come from the clean-clone CI run at
the commit "One model start-up testbench for the model bench and the start-up
record", before the wide returns and with the schematic bias block's
currents.

.. list-table::
   :header-rows: 1

   * - Corner
     - Re Z at 155.52 MHz, before (ohm)
     - Re Z at 155.52 MHz, after (ohm)
     - least Re Z 40 to 62 MHz, after (ohm)
   * - tt
     - -104.9
     - -105.2
     - 243.1
   * - ss_cold
     - -86.5
     - -93.2
     - 40.8
   * - ss_hot
     - -89.4
     - -91.9
     - 30.6
   * - ff_cold
     - -92.1
     - -93.5
     - 400.1
   * - ff_hot
     - -94.4
     - -95.3
     - 358.7
