Long records
============

Two records are too long or too slow for CI and are kept as make targets:
``make startup`` runs the whole macro on transistors from the crystal's
thermal-noise current to ``ready``, and ``make noise`` estimates the phase noise
and the squarer's jitter from ``.noise``. Both run through
``benches/records.toml``, which includes ``signoff/celxo.toml``, so signoff
supplies the models, the corners and the extracted core and bias exactly as in
CI. Each corner runs in a folder of its own under ``build/records/``. The
waveforms and envelopes stay there and are not committed.

The figures below come from the runs listed with each table. A later change of the
macro does not update them: they hold for the commit named.

Start-up from noise
-------------------

Bench
~~~~~

``benches/startup.sp`` is the macro of the ``clock`` bench: the analog macro on
transistors with the core and the bias extracted from their layouts, the enable
extender, squarer and detector as schematics with estimated wire loads, and the
ready logic in Verilator through ``d_cosim``. The crystal is ``crystal_scaled``
(``benches/crystal.spice``), in which both motional arms have L1 divided and C
multiplied by the same factor S. The series resonances stay where they are, R3
and R1 are unchanged, and tau = 2 L1 / R3 falls by S.

The transient starts at the operating point with ``en`` low, the macro's
power-down state. Each motional arm then carries its thermal-noise current
sqrt(2 k T / L1) for the scaled L1 and the corner's temperature. The current
circulates through a source across each inductor at the operating point, and the
source opens in the first picosecond, so no ``uic`` start is needed (design
notes). ``en`` rises through a kit buffer
at 5 ns, and the run lasts 7 scaled tau at a 20 ps step with the configuration's
gear integration.

S is 150. The arm is still a resonator of Q = 390 whose envelope changes by at
most 3% a cycle, and one corner took 32 to 45 CPU-minutes on this machine.

.. list-table:: Effect of the time scale S = 150
   :header-rows: 1

   * - Quantity
     - Bench crystal
     - Scaled
   * - L1 of the overtone arm
     - 1.496 mH
     - 9.97 uH
   * - C of the overtone arm
     - 0.7 fF
     - 105 fF
   * - tau = 2 L1 / R3
     - 119.7 us
     - 0.798 us (124 overtone cycles)
   * - Q of the overtone arm
     - 58,500
     - 390
   * - thermal-noise current, 27 C and 125 C
     - 2.35 nA, 2.71 nA
     - 28.8 nA, 33.2 nA (sqrt(S) higher)
   * - frequency pulled by the core's reactance (-293 ohm at tt, at rest)
     - about +100 ppm
     - about +1.5% (157.36 MHz seen at tt)

Three things do not scale and must be kept in mind when the scaled times are
read against the real crystal:

- Fixed times of the macro: the bias wake-up (about 90 ns), the detector's delay
  and the 130 clock edges from ``amp_ok`` to ``ready`` (about 0.83 us). In scaled
  tau they weigh S times more than with the real crystal.
- Time constants of the core's bias: the mean of ``xin`` follows ``xout``
  through ``rbp`` against the Miller-multiplied ``co`` in about 8 us, 10 scaled
  tau. With the real crystal the bias follows the envelope, here it can lag it.
- The enable itself excites the arm. The current it leaves in the arm goes as
  1/L1, so S times more than with the real crystal. At S = 150 it is about
  2 uA at ss_hot, some 60 times the scaled noise current, and the growth starts
  from there.

Measurement
~~~~~~~~~~~

``scripts/envelope.py`` runs after each run (the bench's ``post``). It cuts the
run into cycles between rising zero crossings of the overtone arm's current and
fits, in every cycle, an offset, a slope and a sine to the arm current and to
``xin``. The amplitudes make the envelope, written to ``envelope.csv`` in the run
folder. The small-signal growth is the slope of the log of the arm current's
envelope between 0.3% and 10% of its final value, and the start is that line
extrapolated back to the rising edge of ``en``. Times are taken from that edge
and given in scaled tau.

Two figures carry the run over to a start from noise:

- ``ready_from_noise_tau`` adds ln(start / noise) / growth to the time to
  ``ready``: the same scaled crystal, started from its noise current instead of
  the enable's kick.
- ``ready_unscaled_tau`` estimates the real crystal. The growth keeps its
  e-folds per tau, the start is the real crystal's noise current (sqrt(S)
  lower), and the count from ``amp_ok`` to ``ready`` shrinks by S. The wake-up
  and the detector's delay stay in the growth time, so the figure is high by
  their share (the model takes 90 ns and 250 ns for them, 0.43 scaled tau).

Results
~~~~~~~

Runs of ``make startup`` on 21 December 2026 with the extracted core and bias of
commit ea97c3c, S = 150, and the decks and scripts of the commit that added this
record. Each corner was run twice with identical figures.

These figures are stale. The diff of the schematics, layouts, cells and logic
from ea97c3c to the commit "Results and CI time of the clean-clone run at the
last code change" (03463c9) shows these changes:

- The bias block lost its unused squarer output (the PMOS MPSQ and the port
  ``ibias_sq``) in its schematic and its layout, so the extracted bias is no
  longer the one simulated here.
- The logic's load on ``clk_raw`` became the kit's clock gate ``sg13g2_lgcp_1``,
  in place of an ``sg13g2_inv_1`` for the latch and an ``sg13g2_and2_1``.
- The RTL instantiates ``sg13g2_lgcp_1`` for synthesis only. The Verilator model
  that the deck runs is unchanged.

A later change (commit d9505db) makes the ready logic take ``en`` into its
synchroniser and clear on ``run``, and puts the logic's clear pins (51 fF) on
``run``. ``ready`` still rises 130 edges after ``amp_ok``. The core's wiring was redrawn afterwards with wide signal returns (commit "Core: metal5 over the xin bus into the foot of co"), which moved its Re(Z) at 155.52 MHz by under 0.5 ohm and its least Re(Z) from 40 to 62 MHz by about -3 ohm at ss_hot (Oscillator core, Signal returns and pin wiring), and R2 of the peak detector went from 22 to 29 um, which moves the detector's threshold. The record is to be run again on the assembled macro.

.. list-table:: Transistor start-up, S = 150, extracted core and bias
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - small-signal growth, e-folds per tau
     - 3.69
     - 2.98
   * - the same predicted from the ``noise`` bench's Re Z at rest, (-Re Z - R3) / R3
     - 3.51 (-112.6 ohm)
     - 2.87 (-96.7 ohm)
   * - start extrapolated to ``en``
     - 3.85 uA
     - 1.15 uA
   * - ``amp_ok`` after ``en`` (``xin`` amplitude then)
     - 1.68 tau (176 mV)
     - 2.49 tau (187 mV)
   * - ``ready`` after ``en``
     - 2.71 tau
     - 3.53 tau
   * - ``ready`` from the scaled noise current
     - 4.04 tau
     - 4.71 tau
   * - ``ready`` estimated for the real crystal
     - 3.69 tau
     - 4.52 tau
   * - motional current and ``xin`` amplitude at the end
     - 4.25 mA, 424 mV
     - 4.43 mA, 464 mV
   * - settled within 5% (drift at the end)
     - 2.74 tau (-0.07% per tau)
     - 3.80 tau (+0.04% per tau)
   * - frequency over the last half tau
     - 157.36 MHz
     - 157.13 MHz
   * - supply current over the last 0.2 us, with 116 uA for the logic
     - 2.75 mA
     - 2.35 mA

The runs carried the earlier 50 uA allowance for the logic's supply current. The
allowance is a current source on the ideal supply, so it moves only the supply
figure, which the table gives with the flow's 116 uA.

Every run reached ``ready`` and a settled amplitude. The growth is 4 to 5% above
the prediction from Re Z at 155.52 MHz, while the scaled arm runs 1.2% higher in
frequency. The specification's start-up row (at most 15 tau from the
thermal-noise amplitude) is judged on the model, not here, and the transistor
estimate of 4.5 tau at ss_hot stands well inside it. The final motional current
is 4% (tt) and 1% (ss_hot) above the one at which the model bench's sine-driven
core presents -25 ohm (4.08 and 4.38 mA), so the lag of the core's bias leaves
little trace in the scaled run.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

``make startup`` then runs the model bench of ``signoff/celxo.toml`` at the same
corner (``signoff sim benches/records.toml model``), which fits the model's
parameters from the corner's core simulations and writes them to
``model_parameters.txt`` in its run folder. ``scripts/startup_model.py`` runs the
model in Icarus with those parameters and with L1 and C of the overtone arm
scaled by the same S, and measures its envelope with the same figures as the
transistor run. The model starts from the scaled arm's noise current, while the
transistor run starts from the kick that the enable gives the arm, so the
transistor figures from the noise are the ones to compare.

.. figure:: startup.png

   Amplitude at ``xin`` against time from the rising edge of ``en``, in scaled
   tau, S = 150. Black: the whole macro on transistors with the extracted core
   and bias (``make startup``, circuit of commit ea97c3c, stale as described
   under Results). Red: the model with the model
   bench's parameters for the corner, from the noise current. Blue: the same
   model shifted onto the transistor run where both reach 1% of the final
   amplitude. Generated by ``scripts/startup_plot.py``.

.. list-table:: Model against transistors, S = 150 (transistor figures from the noise)
   :header-rows: 1

   * - Figure
     - tt, model
     - tt, transistors
     - ss_hot, model
     - ss_hot, transistors
   * - small-signal growth, e-folds per tau
     - 3.50
     - 3.69
     - 2.86
     - 2.98
   * - ``ready`` from the noise current
     - 4.60 tau
     - 4.04 tau
     - 5.29 tau
     - 4.71 tau
   * - settled within 5%, from the noise current
     - 4.39 tau
     - 4.07 tau
     - 5.34 tau
     - 4.99 tau
   * - final motional current
     - 4.33 mA
     - 4.25 mA
     - 4.54 mA
     - 4.43 mA
   * - final ``xin`` amplitude
     - 426 mV
     - 424 mV
     - 460 mV
     - 464 mV

The model's final amplitude is within 2.4% of the transistors' in motional current
and within 1% at ``xin``. Its growth is 4 to 5% slower. The model takes Re Z at
155.52 MHz, while the scaled arm runs 1.2% higher in frequency, which can account
for part of that. Its time to ``ready`` from the noise is 12 to 14% longer, so it
errs on the safe side against the specification's row. Shifted onto the
transistor run, the model's envelope follows it closely through the growth, and
it compresses more slowly near the top, settling 0.3 to 0.35 tau later.
Unscaled, the model bench gives 3.88 tau at tt and 4.72 tau at ss_hot from noise
to ``ready`` (``startup_tau``), against the transistor estimates of 3.69 and
4.52 tau above.

Phase noise and jitter
----------------------

These are estimates from a small-signal analysis. ngspice has no periodic noise
analysis and its devices are silent in transient, so ``.noise`` is run on the
macro at its operating point at rest, and the figures below leave out the noise
of the running, clipping core, its cyclostationary modulation and the
up-conversion of flicker noise, which would dominate close to the carrier.

Bench
~~~~~

``benches/noise.sp`` is the macro of the ``ac`` bench: the analog macro with the
extracted core and bias, the crystal's shunt capacitance and 1 pF of pad on each
pin, the ready logic's input pins as loads, and a test current across the pins
where the motional arm would carry it. Its ``.noise`` runs give, at 155.52 MHz:

- the open-circuit noise voltage across the pins, which is the noise voltage in
  series with the motional arm;
- the noise voltage at ``xin``;
- the noise at the squarer's first inverter, integrated from 100 kHz to 50 GHz.

Before these are used, an rppd and an rhigh resistor on their own, each fed by a
test current, must show 4 k T R in ``.noise`` within a factor of 2, and every
poly resistor of the core must add noise across the pins. ``scripts/phase_noise.py``
(the bench's ``post``) makes both checks and fails the run otherwise. It also
writes every device's share of the noise power across the pins to
``noise_shares.txt`` in the run folder.

Estimate
~~~~~~~~

The arm's loop sees a series noise density S_e, the pins' open-circuit noise plus
4 k T R3. With the amplitude held by the core, its quadrature part moves the
phase of the motional current I, which gives

.. math::

   \mathcal{L}(f) = \frac{S_e}{4 L_1^2 I^2 (2 \pi f)^2}
   = \frac{2 F k T}{P} \left( \frac{f_0}{2 Q f} \right)^2,
   \qquad P = \frac{I^2 R_3}{2}, \quad Q = \frac{2 \pi f_0 L_1}{R_3},
   \quad F = \frac{S_e}{4 k T R_3}

which is Leeson's form with the loaded Q of the overtone arm. Beyond the arm's
half bandwidth (f0 / 2Q = 1.3 kHz) the noise at ``xin`` itself sets a floor of
S_xin / A^2. I is the steady amplitude at ``xin`` divided by the small-signal
``xin`` voltage per ampere of arm current. The amplitude is 0.2872 V at both
corners, the least over the five corners (``running``, ff_cold, drawn core), so
that the slope and the floor are the worst that CI has seen.

The squarer's jitter is the noise at its first inverter divided by the slope
there: the inverter's gain from ``xin`` at 155.52 MHz times 2 pi f0 A. It
counts the squarer's own noise and the ``xin`` noise that it amplifies, and it
is an edge's rms jitter against an ideal clock.

Results
~~~~~~~

Runs of ``make noise`` on 21 December 2026 with the extracted core and bias of
commit ea97c3c. These figures are stale, because the bias block has lost its
unused squarer output since, in its schematic and its layout (Start-up from
noise, Results). The other changes listed there do not enter this deck, which
carries no ready logic and has the kit's clock gate among its own input loads.
The redrawn wiring of the core enters it too.

.. list-table:: Noise estimates, extracted core and bias, xin amplitude 0.2872 V
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - rppd and rhigh alone, noise against 4 k T R
     - 1.000, 1.000
     - 1.000, 1.000
   * - noise across the pins at 155.52 MHz
     - 1.89 nV/rtHz
     - 1.81 nV/rtHz
   * - share of poly resistors (of it ``rs``) and of MOS devices
     - 30.3% (27.5%), 69.7%
     - 25.7% (23.5%), 74.3%
   * - F, with 4 k T R3 = 0.64 nV/rtHz at 27 C
     - 9.6
     - 6.9
   * - noise at ``xin``
     - 0.58 nV/rtHz
     - 0.59 nV/rtHz
   * - motional current I
     - 2.78 mA
     - 2.72 mA
   * - L at 100 Hz, 1 kHz, 10 kHz
     - -128.4, -148.4, -167.3 dBc/Hz
     - -128.3, -148.3, -167.3 dBc/Hz
   * - floor
     - -174.0 dBc/Hz
     - -173.8 dBc/Hz
   * - phase jitter from 12 kHz to 20 MHz
     - 13.0 fs
     - 13.3 fs
   * - squarer noise at its first inverter, gain from ``xin``
     - 2.17 mV rms, 9.64
     - 2.31 mV rms, 9.24
   * - squarer jitter per edge
     - 804 fs rms
     - 891 fs rms

At both corners the noise across the pins comes mostly from ``mp`` (47% at tt,
51% at ss_hot), ``rs`` (27% and 24%) and ``mn`` (20%). The cascode divider,
``rbn`` and ``rbp`` add about 2% together. The squarer's noise lies almost entirely above
10 MHz (2.17 of 2.17 mV at tt), so its jitter is edge to edge and not a slow
wander. It is 60 times the phase jitter of the crystal loop, and it sets the
jitter of ``clk_raw``.

Not run
-------

- Start-up at ss_cold, ff_cold and ff_hot, with mismatch, or at another S.
- ``.noise`` at ss_cold, ff_cold and ff_hot, and with the schematic core.
- Any noise of the running core (no periodic noise analysis in ngspice), and any
  flicker-noise up-conversion.
