Real-number model
=================

``model/celxo_model.sv`` describes the oscillator by the envelope of the overtone's
motional current A (peak amperes). The crystal's arm loses R3 and the core cancels
part of it, so the envelope follows

.. math::

   \frac{dA}{dt} = A \, \frac{-\mathrm{Re}\,Z(A) - R_3}{2 L_1}

from the thermal-noise amplitude of R3, A0 = sqrt(2 k T / L1) (2.35 nA at 27 C).
The core's real part compresses as the core limits. Its conduction part falls with
the amplitude while the network's own part (the feedback network, pads and C0)
stays:

.. math::

   \mathrm{Re}\,Z(A) = R_n + \frac{R_0 - R_n}{1 + (A / A_k)^{n}}

R0 is the small-signal real part at 155.52 MHz and Rn the real part with the core's
conduction removed. The steady amplitude is where Re Z(A) = -R3. The clock runs at
the frequency where the arm's reactance cancels the small-signal reactance X0 across
the pins, L1 w^2 + X0 w - 1/C3 = 0. ``amp_ok`` rises a detector delay after the
amplitude at ``xin`` (A times the pins' transimpedance) reaches the detector's
threshold and falls at once below it. ``amp_held`` rises with ``amp_ok`` and falls
once ``amp_ok`` has stayed low for the amplitude hold. ``clk_raw`` follows once
``xin`` swings 50 mV and rests high while ``run`` is high and ``xin`` swings less.
With ``en`` low the bias and core stop after the enable extender's hold,
``clk_raw`` parks low, ``amp_ok`` falls and the envelope decays with R3 alone.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - ``en``
     - input
     - enable of the macro
   * - ``clk_raw``
     - output
     - squarer output
   * - ``amp_ok``
     - output
     - amplitude-good
   * - ``amp_held``
     - output
     - ``amp_ok`` held for the amplitude hold after it falls
   * - ``run``
     - output
     - ``en`` held for the enable extender's hold after it falls
   * - ``current_a``
     - output (real)
     - envelope of the motional current, A peak
   * - ``xin_v``
     - output (real)
     - amplitude at ``xin``, V peak

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Source
   * - ``R3_OHM``, ``L1_H``, ``C3_F``
     - overtone arm of the crystal
     - ``benches/crystal.spice``, read by ``scripts/crystal.py`` for every testbench
   * - ``TEMP_C``
     - temperature of the noise amplitude
     - corner
   * - ``RE_Z_OHM``, ``IM_Z_OHM``
     - R0 and X0 at 155.52 MHz
     - AC analysis of the macro at rest
   * - ``RE_Z_PASSIVE_OHM``
     - Rn
     - AC analysis with the core's conduction cancelled
   * - ``KNEE_A``, ``ORDER``
     - A_k and n
     - harmonic balance on the DC transfer surface
   * - ``XIN_PER_A_OHM``
     - ``xin`` amplitude per motional amp at the steady state
     - harmonic balance
   * - ``THRESHOLD_V``
     - detector threshold at ``xin``
     - ``threshold.sp`` at the corner
   * - ``DETECT_NS``
     - ``en`` to ``amp_ok`` with 0.3 V at ``xin``
     - ``threshold.sp`` at the corner
   * - ``WAKE_NS``
     - ``en`` to the core current within 5% of its final value, from power-down
     - ``enable.sp`` at the corner
   * - ``RUN_HOLD_NS``
     - ``en`` falling to ``run`` falling
     - ``enable.sp`` at the corner
   * - ``AMP_HOLD_NS``
     - ``amp_ok`` falling to ``amp_held`` falling
     - ``threshold.sp`` at the corner
   * - ``SQUARER_MIN_V``
     - least ``xin`` amplitude that the squarer follows, 50 mV
     - squarer design notes, not simulated

Fit at each corner
------------------

The ``model`` bench (``benches/model.py``) runs once at each corner on the same
netlists as the transistor benches, the drawn core and bias extracted:

1. ``rest.sp`` takes the operating point and the impedance across the pins at
   155.52 MHz with the crystal's static part, pads and the logic's input pins.
2. ``surface.sp`` sweeps the core's conduction current into ``xout`` over ``xin`` and
   ``xout`` with the NMOS off, and over ``gn`` and ``xout`` with the PMOS off. The
   PMOS sees only ``xin`` and the NMOS stack only ``gn``, so the two sweeps make up
   the whole DC transfer surface I(xin, gn, xout).
3. ``network.sp`` cancels the core's small-signal conduction with a controlled source
   built from the surface's slopes at rest, fed through high-pass copies so that the
   operating point does not move, and records the network's answer to the motional
   current at 155.52 MHz and to a current into ``xout`` at the overtone and its second
   and third harmonics.
4. A harmonic balance with three harmonics finds, for each motional current, the
   conduction current that the surface gives for the pins' own waveforms, with the
   common mean of ``xin`` and ``xout`` set where the core draws no mean current
   (``rbp`` carries none). This gives Re Z(A) along the ratio of ``xout`` to ``xin``
   that the network imposes, which a curve with ``xout`` held never gives. A_k is
   where Re Z(A) is halfway between R0 and Rn, and n puts the steady point of the
   model on the balance's.
5. ``benches/threshold.sp`` gives the detector's threshold, its delay from
   ``en`` and the amplitude hold at the corner, with the detector biased by the
   extracted bias block.
   ``enable.sp`` enables the macro from power-down, as the ``wakeup`` bench does in
   its first case, and gives the wake-up and the enable extender's hold.
6. Icarus runs the model with ``rtl/celxo_ready.sv`` from ``en`` rising at the noise
   amplitude. ``startup_tau`` is the time to ``ready`` in tau = 2 L1 / R3, and the
   steady amplitude is read 10 tau later.
7. ``steady.sp`` drives the transistor core across the pins with a sine of motional
   current, as the ``running`` bench does, starting at the model's steady amplitude
   and stepping along the model's slope, until the core presents -25 ohm within
   0.5 ohm. A first pass that lands is followed by one aimed 1 ohm beyond -25 ohm
   on the other side, so that the drive is always read between two transistor
   passes. ``amplitude_error_pct`` compares the model's steady amplitude with that
   drive.

The bench writes ``model_parameters.txt`` in its run folder, for the start-up
record, without ``AMP_HOLD_NS``, on which no start-up depends. A core that cannot start
the crystal (R0 above -R3) gets no compression fit, and the model then reports the
40 tau at which its bench gives up.

Results
-------

The ``model`` bench in the clean-clone CI run at the commit "One model start-up
testbench for the model bench and the start-up record" (drawn core and bias extracted, other blocks schematic
with wire loads):

.. list-table::
   :header-rows: 1

   * - Corner
     - R0 (ohm)
     - Rn (ohm)
     - A_k (mA)
     - n
     - Threshold (mV)
     - Start-up (tau)
     - Model A (mA)
     - Transistor A (mA)
     - Error (%)
   * - tt
     - -112.6
     - 19.2
     - 3.15
     - 2.14
     - 153.9
     - 3.88
     - 4.33
     - 4.08
     - 6.1
   * - ss_cold
     - -98.4
     - 17.1
     - 3.80
     - 2.27
     - 179.5
     - 4.71
     - 4.85
     - 4.57
     - 6.0
   * - ss_hot
     - -96.7
     - 16.7
     - 3.44
     - 1.94
     - 164.6
     - 4.72
     - 4.55
     - 4.38
     - 3.8
   * - ff_cold
     - -102.2
     - 22.4
     - 2.75
     - 2.22
     - 135.8
     - 4.43
     - 3.43
     - 3.15
     - 8.7
   * - ff_hot
     - -103.5
     - 21.9
     - 2.48
     - 1.74
     - 130.1
     - 4.30
     - 3.34
     - 3.19
     - 4.4

With the detector on the extracted bias block and the model's delays taken from
benches, the ``model`` bench at tt (``signoff sim signoff/celxo.toml model --corner
tt`` at the commit "Model takes the crystal from the bench crystal deck and its
wake-up, hold and detector delay from benches at the corner; steady drive always
read between two passes") gives a threshold of 182.7 mV, a detector delay of
67.3 ns, a wake-up of 64.6 ns, a hold of 18.3 ns, start-up in 3.95 tau and an
amplitude error of 6.14% (4.33 mA against 4.08 mA, two passes). At ss_cold, at the
commit "Steady drive search stops after the pass that follows a landed one", it
gives 148.8 mV, 73.7 ns, 86.9 ns (the macro's own ``bias_wakeup`` figure there),
23.8 ns, start-up in 4.63 tau and 6.00% (4.85 mA against 4.58 mA, two passes).
The other three corners have not been rerun since.

The model reads 4 to 9% above the transistors at every corner. The surface is
static, so the core's capacitances stay at their values at rest, and harmonics above
the third are left out.

Limits of the model
-------------------

The model has no noise after start-up and no phase. Its clock runs at the
small-signal frequency, which the ``clock`` bench predicts at 155.533 to
155.540 MHz over the corners, while the transistor clock runs at 155.527 to
155.534 MHz against the reactance that the core presents at its steady amplitude,
with the 15 ps simulation step's -18 ppm included. It
holds no state of the bias or detector other than their delays, so the enable and
detector timing of the transistor benches stays the reference for them.
