celxo: 155.52 MHz third-overtone crystal oscillator
===================================================

Description
-----------

celxo is a crystal oscillator macro for IHP SG13G2 that runs a third-overtone crystal
at 155.52 MHz and delivers a CMOS clock. It is built from ``sg13_lv`` devices for a
1.08 to 1.32 V supply and -40 to 125 C. A complementary inverter drives the crystal
as a Pierce oscillator. A resistor ``rs`` in series with ``co`` feeds the output back
to the input, so the impedance across the pins has a positive real part at the
crystal's fundamental (51.84 MHz) and a negative one of at least 75 ohm at the third
overtone. The oscillator cannot lock to the fundamental, and the third overtone
starts with three times the loss of a 25 ohm crystal cancelled.

A constant-gm beta-multiplier sets the core current through the NMOS gate. A
two-inverter squarer makes ``clk_raw`` from ``xin``, and a peak detector with a
comparator asserts ``amp_ok`` once the amplitude at ``xin`` is high enough. The ready
logic synchronises ``amp_ok``, counts 128 edges of ``clk_raw`` and then opens a
glitch-free clock gate (the kit's ``sg13g2_lgcp_1``). ``en`` powers the macro up and
down. ``ready`` and the gate's input change only on rising edges of ``clk_raw``, so
the gate opens and closes only in low phases. After ``en`` falls the gate shuts
within 1.5 clock periods, while every analog block runs for at least 14.3 ns, so
the last pulse of ``clk_out`` is never cut.

::

   en ──┬──────────────────────────────────────────────────┐
        v                                                  v
   ┌────────┐ run   ┌──────┐ ibias ┌─────────┐ clk_raw ┌─────────────┐
   │ enable ├──┬───>│ bias ├───┐   │ squarer ├────────>│ ready logic ├──> clk_out
   └────────┘  │    └┬──┬──┘   │   └────^────┘         │ celxo_ready ├──> ready
               │  vbn│  │wake  │        │              │             │
               │    ┌v──v─┐    │   ┌────┴─┐   ┌────┐   │             │
               └───>│core │    └──>│ peak ├──>│comp├──>│             │
                    └┬───┬┘        └──^───┘   └────┘   └─────────────┘
                 xin │   │ xout       │        amp_ok
                     ├───┼────────────┘
                   ┌─┴───┴─┐
                   │crystal│  off chip, C0 of 1.5 pF or less
                   └───────┘

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``vdd``
     - supply
     - 1.08 to 1.32 V. The top level ties the core's and the bias block's rails
       (``vdd_core``, ``vdd_bias`` of ``celxo_analog``) to it.
   * - ``vss``
     - ground
     -
   * - ``en``
     - input
     - enable, active high, CMOS level from a kit cell
   * - ``xin``
     - analog
     - crystal pin, inverter input
   * - ``xout``
     - analog
     - crystal pin, inverter output
   * - ``clk_out``
     - output
     - gated 155.52 MHz clock, driven by ``sg13g2_buf_8``, rated into 2 pF
   * - ``ready``
     - output
     - high while ``clk_out`` carries the crystal's clock, driven by ``sg13g2_buf_1``

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - supply ``vdd``
     - 1.08 to 1.32 V
   * - junction temperature
     - -40 to 125 C
   * - process
     - IHP SG13G2 ``sg13_lv`` devices, rppd, rhigh and cap_cmim, at the kit's
       typical, slow and fast corners
   * - load on ``clk_out``
     - 2 pF or less

Sign-off corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 125 C),
ff_cold (1.32 V, -40 C) and ff_hot (1.32 V, 125 C), with the kit's worst-case
passives at the slow corners and best-case ones at the fast corners. The crossings
of these ranges (sf and fs, both supply ends, the passives against the
transistors) are recorded in ``doc/crossings.rst``.

Crystal requirements
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Requirement
     - Bench crystal
   * - overtone
     - third, series resonance at 155.52 MHz
     - L1 1.4961 mH, C3 0.7 fF
   * - motional resistance of the third overtone R3
     - 25 ohm or less
     - 25 ohm
   * - shunt capacitance C0
     - 1.5 pF or less
     - 1.5 pF
   * - fundamental
     - near 51.84 MHz, any resistance
     - 10 ohm
   * - fifth overtone R5 (259.2 MHz)
     - above 70 ohm (see below)
     - 50 ohm, assumed
   * - board capacitance per pin
     - 1 pF at most
     - 1 pF

The macro presents, across the pins at 155.52 MHz with a C0 of 1.5 pF and 1 pF of
pad on each pin, a real part of -96.4 to -112.5 ohm and a reactance of -236 to
-368 ohm over the corners (``model`` bench, extracted core). The reactance is that
of 4.3 to 2.8 pF in series with the motional arm, which pulls the oscillation above
the crystal's series resonance by C3 / (2 C), about 100 ppm at tt. With that
load the least real part from 40 to 62 MHz is +5.0 ohm at ss_hot (Electrical
characteristics), and more board capacitance takes the real part at 62 MHz below
zero at the slow corners, so a board must keep each pin at 1 pF or less. The gated clock
of the whole-circuit transient runs at 155.531 MHz at tt, with the
reactance of the running core and the 15 ps integration step (about -18 ppm)
included.

Re(Z) at the fifth overtone (259.2 MHz) is -40 to -41 ohm at the slow corners and
-54 to -68 ohm at tt and the fast corners. With the bench crystal's assumed R5 of 50 ohm
the fifth overtone's loss is cancelled at tt, ff_cold and ff_hot. A crystal for
celxo therefore needs a fifth-overtone resistance above 70 ohm (the most negative
figure, -69.8 ohm, is a mismatch sample at ff_cold in the CI run named below), or its fifth overtone must be
suppressed otherwise. A crystal whose Q falls in proportion to frequency has R5
near 69 ohm. This is the one open row of the macro (see the table below), and the
crossings reach -64.2 ohm (Crossings, run at commit 4c16c7d, before the bias block
lost its squarer output and before the core's wiring was redrawn).

.. image:: re_z_frequency.png

Re(Z) across the crystal pins from 20 to 300 MHz at the five corners, the crystal's
motional arms removed and C0 of 1.5 pF kept. Solid lines are the drawn core and bias
as extracted, dotted lines their schematics. Generated by ``make plots``
(``scripts/plot_re_z.py``) at commit df8487a. The bias block has lost its unused
squarer output since, in its schematic and its layout, and the curves have not
been run again (Impedance curves).

.. image:: re_z_c0.png

Re(Z) at 155.52 MHz against C0 from 1 to 3 pF at the five corners, extracted core
and bias. Generated by ``make c0`` (``scripts/plot_re_z.py``) at commit df8487a,
with the bias block as it was before its squarer output was removed. A C0
up to 1.96 pF keeps -75 ohm at the five corners, but celxo is specified for
1.5 pF, because mismatch, the crossings and the other modes were not run at a
larger C0.

Electrical characteristics
--------------------------

The table gives every row of the specification and of the project with its limit,
its worst figure over the five corners (and the mismatch samples where the row has
them), the corner, the margin and the source. The figures come from the clean-clone
CI run at the commit "Clock bench reads the supply over the frequency window and
disables at 1.18 us, 0.1 us shorter" (4104460, 2026-12-21), but for the least
Re(Z) from 40 to 62 MHz at rest, which comes from ``signoff sim signoff/celxo.toml
ac`` at 349eaac with the drawn core and bias netlisted with their fingers merged
at ``pre_layout=1`` (design notes, Netlist form of the drawn devices). The
circuits have changed since 4104460 and the table has not been remade: since
349eaac every macro bench takes that netlist form, where the run at 4104460 took
``pre_layout=0``, the ready logic clears on an amplitude hold (a375d45), and the
enable extender gained a least low time for ``run`` and a supply detector
(a211148, d7fb0d7, 36cf3d4). "Extracted" means the
drawn core and bias as extracted from their layouts, capacitance only, with the
other blocks as schematics with estimated wire loads, "schematic"
a block simulated from its schematic alone, and "model" the real-number model
fitted at each corner on the extracted core and bias.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Worst
     - Corner
     - Margin
     - Source
   * - Re(Z) across the pins at 155.52 MHz
     - at most -75 ohm
     - -96.4 ohm
     - ss_hot
     - 21.4 ohm
     - extracted
   * - the same, 10 mismatch samples a corner
     - at most -75 ohm
     - -93.8 ohm
     - ss_cold sample 6
     - 18.8 ohm
     - extracted
   * - the same, stretch
     - at most -100 ohm
     - -96.4 ohm
     - ss_hot
     - missed by 3.6 ohm (stretch)
     - extracted
   * - least Re(Z) from 40 to 62 MHz, at rest
     - above 0
     - +5.0 ohm
     - ss_hot
     - 5.0 ohm
     - extracted, fingers merged at ``pre_layout=1``, ``signoff sim`` of ``ac``
       at 349eaac
   * - least Re(Z) from 40 to 62 MHz, overtone running
     - above 0
     - +92.2 ohm
     - ss_hot
     - 92.2 ohm
     - extracted
   * - Re(Z) at 259.2 MHz (fifth overtone, R5 of 50 ohm assumed)
     - at least -50 ohm
     - -68.0 ohm
     - ff_cold
     - missed by 18.0 ohm (open)
     - extracted
   * - enable to core current within 5%, ``en`` rising at full supply
     - at most 100 ns
     - 86.9 ns
     - ss_cold
     - 13.1 ns
     - extracted
   * - bias current after enable from zero
     - at least 1 uA
     - 66.2 uA
     - ss_cold
     - 65.2 uA
     - extracted
   * - bias loop gain peak
     - at most 0.9
     - 0.518
     - ss_cold
     - 0.382
     - extracted
   * - squarer duty into 2 pF, 10 mismatch samples a corner
     - 45 to 55%
     - 45.53%
     - ss_hot sample 8
     - 0.53%
     - schematic
   * - gated clock frequency, typical
     - 155.47 to 155.63 MHz
     - 155.531 MHz
     - tt
     - 0.061 MHz
     - extracted
   * - gated clock frequency, every corner
     - 155.39 to 155.71 MHz
     - 155.527 to 155.533 MHz
     - ss_hot, ff_cold
     - 0.137 MHz
     - extracted
   * - clock against the running core's reactance
     - within 50 ppm
     - -24.5 ppm
     - ss_hot
     - 25.5 ppm
     - extracted
   * - last clk_out pulse when en falls in a high phase
     - at least 2.89 ns
     - 3.077 ns
     - ff_hot
     - 0.187 ns
     - extracted
   * - supply current when enabled, steady amplitude
     - at most 3 mA
     - 2.67 mA
     - tt
     - 0.33 mA
     - extracted
   * - core current at rest, 10 mismatch samples at tt
     - at most 3 mA
     - 1.73 mA
     - tt sample 2
     - 1.27 mA
     - extracted
   * - supply current when disabled, stretch
     - at most 2 uA
     - 2.81 uA, the logic at its slow-view leakage
     - ff_hot
     - missed by 0.81 uA (stretch), and more with the logic's leakage at ff_hot
     - extracted
   * - amp_ok threshold at xin
     - 100 to 250 mV
     - 144.8 / 196.9 mV
     - ss_cold / ff_hot
     - 44.8 mV
     - schematic detector, extracted bias
   * - the same on a 100 mV/us ramp, 10 mismatch samples at ss_cold and ff_hot
     - 100 to 250 mV
     - 125.8 / 206.5 mV
     - ss_cold sample 3 / ff_hot sample 6
     - 25.8 mV
     - schematic detector, extracted bias
   * - amp_ok after a short disable below threshold
     - never
     - never
     - every corner
     - met
     - schematic detector, extracted bias
   * - start-up from the noise amplitude to ready
     - at most 15 tau
     - 4.80 tau
     - ss_hot
     - 10.20 tau
     - model
   * - model steady amplitude against the transistor core
     - at most 15%
     - 8.81%
     - ff_cold
     - 6.19%
     - model, extracted
   * - logic testbench around the model
     - 0 failures
     - 0
     - Icarus
     - met
     - RTL and model
   * - logic reset test from power-up
     - 0 unknown outputs
     - 0
     - Icarus
     - met
     - synthesised netlist
   * - flow violations
     - 0
     - 0
     - slow and fast views
     - met
     - routed logic
   * - flow slack, 5% derate, slow view
     - at least 0 ns
     - 0.345 ns
     - 1.08 V, 125 C
     - 0.345 ns
     - routed logic
   * - flow slack, 5% derate, fast view
     - at least 0 ns
     - 0.117 ns
     - 1.32 V, -40 C
     - 0.117 ns
     - routed logic
   * - logic supply current at 155.52 MHz
     - at most 116 uA
     - 109.1 uA
     - fast view
     - 6.9 uA
     - routed logic
   * - logic leakage
     - at most 57 nA
     - 53.8 nA
     - slow view, 1.35 V, 125 C
     - 3.2 nA
     - routed logic

The drawn blocks also meet their own rows alone: the core gives -91.9 ohm at
155.52 MHz at ss_hot with its bias diode fed the extracted bias block's current and
one device a finger (``signoff/core.toml``), and the bias settles within 5% in
87.2 ns at ss_cold (``signoff/bias.toml``). One extraction of the core with the
wiring's resistance, outside CI, loses 0.9 ohm at 155.52 MHz and about 12 ohm of
the least Re(Z) from 40 to 62 MHz against the capacitance-only one (design notes,
Thin signal returns). The 12 ohm is more than that row's margin of 5.0 ohm at
ss_hot, so the row is not shown to hold with the wiring's resistance.

Enable and ready timing
-----------------------

``en`` starts the macro from power-down. ``run`` follows it at once, the bias
block's one-shot shorts the core's bias resistors for some tens of nanoseconds, and the core
current is within 5% of its final value after 86.9 ns at worst (ss_cold). This
holds for an ``en`` that rises once the supply has reached its final value. The
crystal then grows from its thermal-noise amplitude. ``amp_ok`` rises once ``xin``
swings the detector's threshold (145 to 197 mV over the corners), and ``ready``
rises 130 edges of ``clk_raw`` later, two in the synchroniser and 128 in the
counter (0.84 us). ``clk_out`` starts with the first whole pulse after ``ready``.

With ``en`` tied high through a 1 us supply ramp, the supply detector releases
``run`` before the ramp ends, and the wake pulse sets the core's bias point at the
supply of that moment. As the supply rises further, ``co`` and ``ccn`` carry
``xin`` and ``gn`` with it, and the core current is still outside the 5% band
100 ns after the end of the ramp at tt, ss_hot, ff_cold and ff_hot. At ff_hot it
is 42.3% high 150 ns after the ramp (``powerup`` bench at commit 48d0963,
extracted core and bias), and it returns through the bias resistors over about a
microsecond (enable extender notes, Power-up). Only ss_cold, where the supply
rises least after the release, meets 100 ns, in 62.7 ns.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical (tt)
     - Worst
     - Source
   * - ``en``, rising once the supply has reached its final value, to core
       current within 5%
     - 64.6 ns
     - 86.9 ns (ss_cold), limit 100 ns
     - extracted core and bias, ``wakeup`` bench
   * - end of a 1 us supply ramp with ``en`` tied high to core current within 5%
     - missed
     - missed at tt, ss_hot, ff_cold and ff_hot: 42.3% high 150 ns after the ramp
       at ff_hot; met only at ss_cold (62.7 ns); limit 100 ns
     - extracted core and bias, ``powerup`` bench at 48d0963, which runs
       ss_cold and ff_hot
   * - ``en`` to ``ready``, crystal from its thermal noise
     - 3.96 tau (474 us)
     - 4.80 tau (575 us, ss_hot), limit 15 tau
     - model, ``model`` bench; tau = 2 L1 / R3 = 119.7 us
   * - the same on transistors, arm scaled by 150 and referred back
     - 3.69 tau
     - 4.52 tau (ss_hot)
     - extracted core and bias of commit ea97c3c, ``make startup`` (Long records,
       Start-up from noise), stale: the bias block, the logic's load on
       ``clk_raw`` and the ready logic have changed since
   * - ``amp_ok`` to ``ready``
     - 130 periods of ``clk_raw``
     -
     - RTL
   * - ``en`` falling to the last ``clk_out`` edge
     - within 1.5 periods (9.65 ns)
     - the last pulse is whole: 3.077 ns high at least (ff_hot, limit 2.89 ns)
     - extracted core and bias, ``clock`` bench
   * - ``en`` falling to the analog blocks off
     - 18.4 ns
     - 14.3 to 23.8 ns
     - schematic enable extender

``ready`` falls on the first rising edge of ``clk_raw`` after ``en`` falls and on the
second after ``amp_ok`` falls. A disable never cuts a pulse of ``clk_out``. The
pulse of the edge at which ``ready`` falls is the last, and it ends at most 1.5
periods after ``en`` falls, while the squarer runs on for at least 14.3 ns. A low
pulse on ``en`` that spans no rising edge of ``clk_raw`` is ignored. After a short
disable the bias and core come back within the same 100 ns (the ``wakeup`` bench
re-enables after 30, 60 and 150 ns off), and ``amp_ok`` does not rise on the
detector's stale charge while the amplitude is below the threshold. The start-up
figures come from the model, whose steady amplitude agrees with the sine-driven
transistor core within 8.8% at every corner (``doc/model.rst``).

.. image:: startup.png

Start-up envelope of the overtone's motional current from the thermal noise, the
whole macro on transistors (extracted core and bias, the crystal's arm scaled by
S = 150, so tau is 0.798 us) against the model fitted at the same corner and run
with the same arm. Generated by ``make startup`` (``scripts/startup_plot.py``) at
tt and ss_hot, from the runs on the circuit of commit ea97c3c that the long
records name. The circuit has changed since (Long records, Start-up from noise).

Supply current
--------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Current
     - Source
   * - enabled, running at the steady amplitude, ``clk_out`` into 2 pF, tt
     - 2.67 mA (limit 3 mA)
     - extracted core and bias, ``clock`` bench
   * - core alone at rest, tt, ten mismatch samples
     - 1.73 mA at most
     - extracted core, ``ac`` bench
   * - ready logic at 155.52 MHz
     - 109.1 uA (fast view)
     - routed logic, flow power report
   * - disabled, ff_hot (1.32 V, 125 C)
     - 2.81 uA with the logic at its slow-view leakage, more with the logic's
       leakage at ff_hot (stretch limit 2 uA, missed)
     - extracted core and bias, ``powerdown`` bench

The supply current when enabled includes the core (about 2.1 mA running at tt),
the bias, the squarer and ``clk_out``'s buffer driving 2 pF, the detector and the
logic's allowance of 116 uA from the flow's power report. At ff_hot the macro
draws 3.71 mA, where no limit applies. When disabled the core's cascoded NMOS
stack leaks most of the 2.81 uA. The ``powerdown`` bench counts the ready
logic as a 57 nA source, its leakage in the kit's slow 1.35 V, 125 C Liberty
view, because the kit has no fast view at 125 C. At ff_hot the logic leaks more
than that, so the macro's disabled current there is higher than 2.81 uA.

Changes from the reference design
---------------------------------

celxo carries the high-pass-feedback inverter oscillator of *Third-Overtone Crystal
Oscillators* (master's thesis, National Chiao Tung University, 2004, sections 2.3
and 2.4) into this process and application. The design example of section 2.3
runs 2 mA through a 240/0.8 PMOS and an 80/0.8 NMOS with C1 = 4 pF and C2 = 5 pF,
and simulates -61 ohm at the overtone. Section 2.4 adds ``cout``, ``rs``, ``co`` and
``cin`` as a high-pass path that keeps the fundamental's real part positive.

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - Resistors are ``rppd`` and ``rhigh``, capacitors ``cap_cmim``
     - The kit's poly resistors and MIM capacitors are linear and spread far
       less with voltage than diffusion resistors and gate capacitance. ``rs`` in
       rppd moves by +170 ppm/K, and the crossover stays between 64 and 103 MHz
       over the corners.
   * - The PECL output stage (section 3.2) is replaced by a CMOS clock from a
       two-inverter squarer and a kit buffer
     - The clock feeds on-chip logic of the sensor hub, not a 50 ohm line, and a
       PECL stage needs 2 V of headroom that a 1.08 V supply does not have.
   * - An enable with a defined wake-up, an enable extender and a glitch-free
       clock gate with a ready output
     - The hub duty-cycles the oscillator. The bias and core come up within
       100 ns, the clock is released only after 128 good edges, and a disable
       never cuts a pulse.
   * - The NMOS takes its bias through the AC coupling from a mirror, and the
       PMOS gate is held by ``rbp`` from the output. No current source sits in
       series with the inverter
     - At 1.08 V a series current source would take the headroom that the
       inverter's swing needs. A constant-gm loop sets gm against an rppd, so the
       negative resistance holds over process and temperature.
   * - A cascode on the NMOS and a gate divider that passes 0.35 to 0.41 of ``xin``
       to the NMOS
     - Each mA/V of output conductance at ``xout`` costs about 10 ohm at the
       overtone, and without the cascode the core gave -59.7 ohm at ff_cold
       (``doc/core.rst``). The divider lets the NMOS add gm without drawing more
       current.
   * - ``sg13_lv`` devices at 1.08 to 1.32 V, sized from the feedback transfer
       function at the corners (``doc/core.rst``)
     - The thesis's process and 0.8 um devices ran from a higher supply. The
       sizes here come from the nodal model with the measured parasitics, for
       the slow and fast corners together.

Layout
------

.. image:: celxo_core.png

The drawn core (``layout/celxo_core.tcl``, Magic, the kit's device generators):
the PMOS in six slices of 60 fingers in one column, the NMOS and its cascode in a
second column, the MIM capacitors ``co``, ``cout``, ``cin`` and the gate divider
around them, with a grounded shield between the two pin domains. Generated by
``make doc/celxo_core.png`` (``scripts/layout_png.py``).

Verification
------------

Every row above is judged by ``signoff run signoff/celxo.toml`` in CI at the five
corners. The drawn core and bias are simulated as extracted from their layouts,
and each also passes DRC, LVS and its own row alone (``signoff/core.toml``,
``signoff/bias.toml``). The enable extender, squarer, detector and comparator are
simulated as schematics with estimated wire loads. The ready logic passes its own
testbench around the model, a reset test of the synthesised netlist and the stock
OpenROAD flow at 6.43 ns with a 5% derate (``doc/ready.rst``). Planted faults (a
grounded NMOS gate, a start-up without its kick, a shorted ``rs``, a missing via in
the layout, a clock-gate latch open in the wrong phase and a ready logic cleared
only on clock edges) each turn a met row into a miss. The design notes (``doc/notes.rst``) record every failure met on the
way.
