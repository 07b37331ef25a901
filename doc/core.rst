Oscillator core (celxo_core)
============================

Circuit
-------

The core is a complementary inverter in a Pierce network. ``mp`` carries the
inverter's gain with its gate on ``xin``. ``mn`` is a mirror output of the bias
block's ``vbn`` diode, with its gate ``gn`` fed through ``rbn`` and AC-coupled to
``xin`` by the divider ``ccn``, ``cgn``. ``rbp`` holds ``xin`` at the DC level of
``xout``, so ``mp`` is diode-connected at DC and the quiescent current is set by
``mn`` alone, with no current source in series with the inverter. ``rs`` in series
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

1. Current. ``mn`` is 32 units of the bias diode, so the core draws 1.84 mA at tt
   (the drain at 0.70 V adds 15% over the diode's current). ``mp`` at 720 um by
   0.3 um runs in moderate inversion at that current, with gm_p = 22.5 mA/V and a
   gate capacitance of 1.23 pF. Doubling its width adds only 28% of gm_p but also
   0.4 pF to C3, which costs more at the overtone than it gains.
2. Divider. A 0.5 V amplitude at ``xin`` may move ``gn`` by at most about 0.1 V,
   where the mean current of ``mn`` rises by 20%. That sets k = ccn / (ccn + cgn +
   cgg,n) = 0.175 (``ccn`` 0.26 pF, ``cgn`` 0.49 pF, cgg,n 0.72 pF), so gm = 22.5 +
   0.175 x 20.6 = 26.1 mA/V at tt and gds = 1.13 mA/V.
3. Across-pin capacitance. An impedance sweep of the first core fitted the nodal
   model only with C3 = 2.1 pF (1.5 pF of crystal, the rest gate-drain coupling and
   wiring) and 0.6 to 0.9 pF more on ``xout`` than the drawn capacitors.
4. Overtone. Re Z at 155.52 MHz is worst where gm is highest against the
   capacitors (ff with bcs capacitors), because there gm lies above gm_opt. C1 and
   C2 are therefore chosen large enough that gm_opt sits between the typical and
   the fast gm.
5. Fundamental. Re Z from 40 to 62 MHz is worst where gm is lowest against ``rs``
   and the capacitors (ss with wcs passives). ``rs`` is the largest value that keeps
   the crossover above 62 MHz there.
6. ``co`` is large enough that its reactance at 40 MHz (about 200 ohm) stays well
   below ``rs``, so the high-pass corner lies far below the fundamental.

RESULTS_CORE
