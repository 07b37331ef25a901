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

1. Current. ``mn`` is 32 units of the bias diode, so the core draws 1.59 mA at tt
   from the bias block's 50 uA. ``mp`` at 720 um by 0.3 um runs in moderate
   inversion at that current, with gm_p = 20.5 mA/V and a gate capacitance of
   1.2 pF. Doubling its width adds only 28% of gm_p but also 0.4 pF of gate-drain
   coupling to C3, which costs more at the overtone than it gains.
2. Divider. A 0.5 V amplitude at ``xin`` may move ``gn`` by at most about 0.1 V,
   where the mean current of ``mn`` rises by 20%. That sets k = ccn / (ccn + cgn +
   cgg,n) = 0.175 (``ccn`` 0.26 pF, ``cgn`` 0.49 pF, cgg,n 0.72 pF), so gm = 20.5 +
   0.175 x 18.8 = 23.8 mA/V at tt.
3. Output conductance. Without ``mc`` the mirror's 0.9 mA/V adds to the 0.37 mA/V
   of ``mp`` at ``xout``, and each mA/V there costs about 10 ohm at the overtone.
   The cascode brings the stack to about 0.08 mA/V (gds,n gds,c / gm,c), so
   gds = 0.45 mA/V at tt. ``vcasc`` at 0.8 vdd keeps ``mn`` at 0.25 V of drain
   voltage and ``mc`` saturated at ss_cold (0.85 V on its gate, ``xout`` at
   0.56 V), and the switch at the top of the divider lets ``mc`` turn off with
   ``mn`` while disabled.
4. Across-pin capacitance. An impedance sweep of the first core fitted the nodal
   model only with C3 = 2.1 pF (1.5 pF of crystal, the rest gate-drain coupling and
   wiring) and 0.6 to 0.9 pF more on ``xout`` than the drawn capacitors.
5. Overtone. Re Z at 155.52 MHz is worst at the fast corners, where gm is highest
   against capacitors 10% below typical. With ``rs`` across the pins the real part
   peaks against gm well below the lossless gm_opt, and a scratch run at ff_cold
   with the mirror scaled from 24 to 36 units showed Re Z falling in magnitude as
   gm rose (-84 to -67 ohm), so the fast corners sit past the peak. ``cin`` of 3 pF
   and ``cout`` of 9 pF (C1 near 5.8 pF, C2 near 10.9 pF) raise the peak until the
   fast corners keep their margin.
6. Fundamental. Re Z from 40 to 62 MHz is worst where gm is lowest against ``rs``
   and the capacitors (ss with wcs passives, gm near 18 mA/V). With the lower
   output conductance the Pierce part is more negative there, so ``rs`` is
   1.6 kohm, the value that keeps the real part positive to 62 MHz at ss_hot with
   50 ohm to spare.
7. ``co`` of 20 pF has 200 ohm of reactance at 40 MHz, well below ``rs``, so the
   high-pass corner lies far below the fundamental.

Results
-------

The ``ac`` bench on the schematic macro with estimated wire loads (``signoff sim
signoff/celxo.toml ac`` at each corner) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - gm_p (mA/V)
     - core current (mA)
     - Re Z at 155.52 MHz (ohm)
     - least Re Z, 40 to 62 MHz (ohm)
   * - tt
     - 20.5
     - 1.59
     - -94.1
     - 258.7
   * - ss_cold
     - 15.8
     - 0.83
     - -82.1
     - 58.0
   * - ss_hot
     - 16.0
     - 1.44
     - -81.8
     - 52.0
   * - ff_cold
     - 26.6
     - 1.94
     - -84.6
     - 417.1
   * - ff_hot
     - 24.0
     - 2.61
     - -85.6
     - 380.8
