Enable and ready logic
======================

Enable extender (celxo_enable)
------------------------------

Every analog block runs on ``run``. ``celxo_enable`` drives ``run`` high as soon as
``en`` rises and holds it for a delay after ``en`` falls. The delay is an rppd of
20 kohm charging 1.1 pF behind an inverter, sensed by a second inverter and
combined with ``en`` in a NOR gate. The cell holds no state, so ``run`` is low
whenever ``en`` has been low for the delay, also at power-up.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - ``vdd``, ``vss``
     - supply
   * - ``en``
     - enable of the macro
   * - ``run``
     - enable of the core, bias, squarer, peak detector and comparator

The delay must exceed 1.5 clock periods (9.6 ns), so that the clock gate's latch
sees a low phase of ``clk_raw`` before the squarer parks. Scratch runs of the cell
with 60 fF on ``run`` gave 18.4 ns at tt and 14.3 to 23.8 ns over the other four
corners and the two crossings of transistors against passives.

Ready logic (celxo_ready)
-------------------------

``amp_ok`` passes a two-stage synchroniser clocked by ``clk_raw``. A 7-bit counter
counts the rising edges of ``clk_raw`` while the synchronised ``amp_ok`` is high,
and ``ready`` is set on the 128th. ``ready`` and the counter clear when the
synchronised ``amp_ok`` falls, and asynchronously while ``en`` is low. ``clk_out``
is ``clk_raw`` gated by a latch that is transparent while ``clk_raw`` is low, so
the gate opens and closes only in low phases and never cuts a pulse.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - ``clk_raw``
     - input
     - squarer output
   * - ``amp_ok``
     - input
     - comparator output, asynchronous
   * - ``en``
     - input
     - enable of the macro, asynchronous reset while low
   * - ``clk_out``
     - output
     - gated clock
   * - ``ready``
     - output
     - high while ``clk_out`` carries the crystal's clock

When ``en`` falls during a high phase, ``ready`` clears at once but the latch is
opaque, so ``clk_out`` completes its pulse. ``run`` keeps the squarer going, the
latch takes the cleared ``ready`` in the next low phase and ``clk_out`` stays low
from then on. ``ready`` can therefore fall up to one clock pulse before the last
pulse of ``clk_out`` ends. Note that ``en`` falling within the latch's setup time
before a rising edge of ``clk_raw`` can leave the latch metastable for that edge.

In the whole-circuit transient the RTL runs in ngspice through Verilator and
``d_cosim`` (``make cosim``). The wrapper ``celxo_ready_cosim`` gives the
co-simulation one input and one output vector because ``vlnggen`` reorders
ports. The bridges switch at half supply with 5 ps of delay and drive 30 ps edges.

Synthesis and flow
------------------

``make flow`` takes ``celxo_ready`` through the stock OpenROAD flow for
ihp-sg13g2 (``flow/celxo_ready.sh``, settings in ``flow/config.mk``, constraints in
``flow/celxo_ready.sdc``) and writes every file under ``build/flow``. ``clk_raw`` is
constrained at 6.43 ns with 50 ps of uncertainty and a 5% derate on every cell and
net, early and late. The flow repairs and times the kit's slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty views together. ``amp_ok`` is bounded at 2 ns to the
first synchroniser stage, and ``en`` has no timing relation to ``clk_raw``, because
it is released only while the parked squarer holds ``clk_raw`` low.

After routing, each view is loaded alone, the extracted parasitics are read again
and the worst setup and hold slacks are reported (``flow/report.tcl``). The power
figures take ``clk_raw`` at 155.52 MHz with ``en`` and ``amp_ok`` held, the state in
which the ``clock`` bench measures the supply, so only the clock tree and the clock
pins switch. Leakage is also read from the kit's slow view at 1.35 V and 125 C,
the hottest it has, for the ``powerdown`` bench at ff_hot. The kit has no
fast-process view at 125 C. ``scripts/flow_figures.py`` turns the reports into the
``flow`` bench's figures.

Results of the routed design (``make flow`` at the commit "Ready logic: OpenROAD
flow, reset test and testbench around the model", 57 cells, 980 um2 of cells in a
3350 um2 core):

.. list-table::
   :header-rows: 1

   * - Liberty view
     - Setup slack
     - Hold slack
     - Supply current
     - Leakage
   * - slow, 1.08 V, 125 C
     - 1.722 ns
     - 0.247 ns
     - 90.9 uA
     - 44.4 nA
   * - fast, 1.32 V, -40 C
     - 1.886 ns
     - 0.075 ns
     - 115.9 uA
     - 19.1 nA
   * - slow, 1.35 V, 125 C (power only)
     - 1.834 ns
     - 0.143 ns
     - 115.6 uA
     - 56.6 nA

The run has no routing, antenna, slew, capacitance or fanout violation. The
``clock`` bench carries 116 uA for the logic and the ``powerdown`` bench 57 nA, and
the project rows ``logic_supply_current`` and ``logic_leakage`` hold the flow's
figures to those allowances. Of the 115.9 uA, 45 uW of the 153 uW go to the clock
tree (seven buffers and one inverter) and 108 uW to the clock pins of the ten
flip-flops and the latch.

Synthesis maps the gate to ``sg13g2_dllrq_1`` (a latch transparent while its
``GATE_N`` is low) and ``sg13g2_and2_1``, not to the kit's integrated clock gate
``sg13g2_lgcp_1``, which the stock platform lists as don't-use. OpenSTA infers no
clock-gating check on the ``and2``, and clock tree synthesis drives the ``and2``
and the latch from different branches. The routed run gives 0.16 ns (fast) and
0.37 ns (slow) between the fall of ``clk_raw`` at the ``and2`` and the earliest
change of the latch output, read from unconstrained paths. No check in the flow
holds this margin, and ``signoff/pending`` lists it.

Reset test
----------

``make reset`` synthesises ``celxo_ready`` with Yosys (``read_slang``, the kit's
typical Liberty) and simulates the netlist in Icarus with the kit's cell models.
Icarus 13 rejects the models' ``ifnone`` edge-sensitive paths, so
``scripts/cell_models.py`` writes a copy without the specify blocks, which hold
only zero delays and timing checks, and drives each cell's ``delayed_*`` inputs
from the pins. In this netlist the gate's latch is ``sg13g2_dlhq_1`` behind an
inverter.

Every input starts unknown. ``en`` then falls while ``amp_ok`` stays unknown or
toggles, and ``clk_raw`` runs for 16 rising edges and then parks low. Both outputs
are sampled in every phase from the second rising edge on, and the test prints the
number of unknown samples as ``unknown_outputs``, which must be 0. Both outputs were
known at every sample.

Logic testbench
---------------

``make rtl`` runs ``tests/rtl/celxo_model_tb.sv``, which connects ``celxo_ready``
to the real-number model (``model/celxo_model.sv``) in Icarus and prints
``failures``, which must be 0. The model's motional arm is scaled by 100 (L1 to
14.96 uH, C3 to 70 fF), so tau falls from 119.7 us to 1.197 us. The model's clock
then runs at 158.53 MHz instead of 155.55 MHz, because the core's reactance weighs
more against the smaller arm, and its noise floor is ten times higher. Neither
changes what the logic sees.

The bench starts disabled, enables the model from its noise floor, takes the
amplitude down to a quarter while running, disables for 60 ns in a high phase and
re-enables while the amplitude is still above the detector threshold, then
disables for 2 us in a low phase and finally in a high phase. Throughout, it
checks that:

- ``ready`` rises on exactly the 130th rising edge of ``clk_raw`` with ``amp_ok``
  and ``en`` high (two synchroniser stages and 128 counted edges), never earlier;
- ``clk_out`` rises only while ``ready`` and ``clk_raw`` are high, is never
  unknown, and every ``clk_out`` pulse lasts at least the model's ``clk_raw`` high
  time, at enable, at ``ready`` and at a disable in either phase;
- ``ready`` falls on the third rising edge after ``amp_ok`` falls, and within 1 ps
  of ``en`` falling;
- ``clk_out`` and ``ready`` are low after each disable and ``clk_raw`` is parked.

The planted fault ``tests/faults/latch_high_phase.patch`` makes the latch
transparent in the high phase. The bench reports five failures on it: a zero-width
pulse at ``ready`` and 200 ps pulses at both disables in a high phase.

``tests/rtl/celxo_ready_tb.sv`` runs in Icarus (``make test``). It powers up with
``clk_raw`` and ``amp_ok`` unknown, parks ``clk_raw`` low as the squarer does while
disabled, and checks that every output is known; it then checks the count of 128
edges, that the gate opens in a low phase, that no pulse is cut when the
amplitude is lost or when ``en`` falls 0.2 ns into a high phase or in a low phase,
and that no clock appears while the enabled squarer rests high with no signal.
