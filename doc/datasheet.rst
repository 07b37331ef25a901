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
down. Every analog block runs for about 15 ns after ``en`` falls, so the gate closes
in a low phase and the last pulse of ``clk_out`` is never cut.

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
     - above the macro's negative resistance there (see below)
     - 50 ohm, assumed
   * - board capacitance per pin
     - about 1 pF
     - 1 pF

The macro presents, across the pins at 155.52 MHz with a C0 of 1.5 pF and 1 pF of
pad on each pin, a real part of -96.7 to -112.6 ohm and a reactance of -236 to
-368 ohm over the corners (``model`` bench, extracted core). The reactance is that
of 4.3 to 2.8 pF in series with the motional arm, and the oscillation runs above the
crystal's series resonance by C3 / (2 C) of it, about 77 ppm at tt. The macro's
gated clock runs at 155.532 MHz at tt.

Re(Z) at the fifth overtone (259.2 MHz) is -41 ohm at the slow corners and -55 to
-68 ohm at tt and the fast corners. With the bench crystal's assumed R5 of 50 ohm
the fifth overtone's loss is cancelled at tt, ff_cold and ff_hot, so a crystal for
celxo needs a fifth-overtone resistance above 69 ohm, or its fifth overtone must be
suppressed otherwise. This is the one open row of the macro (see the table below).
A crystal whose Q falls in proportion to frequency has R5 near 69 ohm.

.. image:: re_z_frequency.png

Re(Z) across the crystal pins from 20 to 300 MHz at the five corners, the crystal's
motional arms removed and C0 of 1.5 pF kept. Solid lines are the drawn core and bias
as extracted, dotted lines their schematics. Generated by ``make plots``
(``scripts/plot_re_z.py``) at commit df8487a.

.. image:: re_z_c0.png

Re(Z) at 155.52 MHz against C0 from 1 to 3 pF at the five corners, extracted core
and bias. Generated by ``make c0`` (``scripts/plot_re_z.py``) at commit df8487a. A C0
up to 1.96 pF keeps -75 ohm at the five corners, but celxo is specified for
1.5 pF, because mismatch, the crossings and the other modes were not run at a
larger C0.

Electrical characteristics
--------------------------

RESULTS_TABLE

Enable and ready timing
-----------------------

TIMING_TEXT

Supply current
--------------

SUPPLY_TEXT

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
the layout, and a clock-gate latch open in the wrong phase) each turn a met row
into a miss. The design notes (``doc/notes.rst``) record every failure met on the
way.
