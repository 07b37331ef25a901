Enable and ready logic
======================

Enable extender (celxo_enable)
------------------------------

Every analog block runs on ``run``, which ``celxo_enable`` drives high as soon as
``en`` rises and holds high for a delay after ``en`` falls (14.3 to 23.4 ns over
the corners). Once ``run`` has fallen it stays low for a least low time, and a
supply detector holds it low until the supply is in range. The circuit, its ports
and its figures are in the enable extender notes.

The delay must exceed 1.5 clock periods (9.65 ns) with margin, because the clock
gate shuts only in the low phase after the first rising edge of ``clk_raw`` that
follows ``en`` falling (Ready logic below).

Amplitude hold (celxo_amplitude_hold)
-------------------------------------

``celxo_amplitude_hold`` gives the ready logic ``amp_held``, a copy of ``amp_ok``
that rises with it at once and falls only once ``amp_ok`` has stayed low for a
hold time. It is built as the enable extender. An input inverter charges CD
(cap_cmim, 1.1 pF) through RD (rppd, 32 kohm) while ``amp_ok`` is low, a sense
inverter detects the charged capacitor, and a NOR gate with ``amp_ok`` and an
output inverter give ``amp_held``. A stacked NMOS pair empties CD within a few
nanoseconds while ``amp_ok`` is high, so every high moment of ``amp_ok``
restarts the whole hold, and a comparator output that chatters near the
threshold cannot add up partial charges to an early fall. The cell holds no
state and needs no enable, because the comparator holds ``amp_ok`` low while
``run`` is low. It is a cell of its own rather than a second output of the
comparator, so that the comparator's output stage, whose trip point is set
against the bounded high level of its first stage, and its threshold and delay
stay as they are, and so that it can be drawn and checked alone, as the enable
extender will be.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - ``vdd``, ``vss``
     - supply
   * - ``amp_ok``
     - comparator output
   * - ``amp_held``
     - clear of the ready logic, low once ``amp_ok`` has been low for the hold

The hold must exceed the time in which a running clock takes ``ready`` low after
``amp_ok`` falls, so that the clear it starts always finds ``ready`` low already
(Ready logic below). That time is two periods of ``clk_raw`` (12.86 ns) and the
path from a rising edge at the logic's ``clk_raw`` pin to its ``ready`` pin, 1.30 ns
in the flow's slow view with the 5% derate (clock tree, the second stage's
clock-to-output and the gates after it), 14.16 ns in all. The project row
``amp_hold`` holds the hold to at least 14.3 ns at every corner in the ``amp`` bench, and
``amp_hold_mismatch`` to the same with ten mismatch samples at ss_cold and ff_hot
in the ``threshold`` bench, whose threshold row already runs those samples. Both
benches drive the cell from the comparator and load ``amp_held`` with the
logic's clear gate and 20 fF of wire, and read the hold from the last fall of
``amp_ok``.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``amp`` (ns)
     - ``threshold`` (ns)
   * - tt
     - 30.02
     - 29.88
   * - ss_cold
     - 40.42
     - 39.92
   * - ss_hot
     - 39.98
     - 39.49
   * - ff_cold
     - 23.14
     - 23.08
   * - ff_hot
     - 22.86
     - 22.67

The figures come from ``signoff sim signoff/celxo.toml amp`` and ``threshold``
at each corner without mismatch, at commit a375d45 (schematic detector, amplitude
hold and enable extender, extracted bias). With ten mismatch samples
(``signoff sim signoff/celxo.toml threshold -j 1`` at the same commit) the hold
spans 21.89 to 23.88 ns at ff_hot (standard deviation 0.66 ns) and 38.58 to
42.20 ns at ss_cold (1.41 ns). The shortest sample lies 7.6 ns above the row. The detector's thresholds, release
levels and delays moved by less than 0.6 mV and 0.3 ns with the added load on
``amp_ok``.

The PMOS devices that are off while the macro is disabled (the sense inverter's
and the output inverter's) are 0.5 um long, because a 0.13 um PMOS leaks ten times
more at ff_hot in this kit, and the NMOS devices that are off are narrow or
stacked. The cell draws 14.7 nA at ff_hot with ``amp_ok`` low (scratch run of the
cell alone at commit a375d45).

Ready logic (celxo_ready)
-------------------------

``amp_ok`` passes a two-stage synchroniser clocked by ``clk_raw``, and ``en``
joins it at the second stage through an and, so the second stage (``good``) is
high only while both are. A 7-bit counter counts the rising edges of ``clk_raw``
while ``good`` is high and sets a flag on the 128th. ``ready`` is that flag and
``good`` together, so it rises 130 edges after ``amp_ok``, falls on the first
rising edge after ``en`` falls and on the second after ``amp_ok`` falls. The
counter and its flag clear while ``good`` is low. Every register clears
asynchronously while ``run`` or ``amp_held`` is low, through one and gate.
``clk_out`` is ``clk_raw`` gated by a latch that is transparent while ``clk_raw``
is low and takes ``ready``.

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
   * - ``amp_held``
     - input
     - output of the amplitude hold, clears every register while low
   * - ``en``
     - input
     - enable of the macro, asynchronous
   * - ``run``
     - input
     - output of the enable extender, clears every register while low
   * - ``clk_out``
     - output
     - gated clock
   * - ``ready``
     - output
     - high while ``clk_out`` carries the crystal's clock

``ready``, which is also the gate's input, comes from registers clocked by
``clk_raw`` through one and gate, so it changes only just after a rising edge,
while the latch is opaque. The latch takes the new value in the following low
phase and holds it through the next rising edge, so the gate opens and closes
only in low phases and never cuts a pulse.

A disable runs as follows:

- The second stage takes the low ``en`` on the first rising edge of ``clk_raw``
  after it, and ``ready`` falls there. The pulse of that edge passes whole,
  because the latch held the high ``ready`` through the high phase. The latch
  takes the low ``ready`` in the following low phase, and ``clk_out`` stays low
  from then on. The last pulse therefore ends at most 1.5 periods (9.65 ns) after
  ``en`` falls, and ``ready`` falls up to half a period before it ends.
- ``en`` falling inside the second stage's setup window can leave that flip-flop
  metastable. Its output reaches the latch through the and only, and the latch
  closes on the next rising edge, so it has one period less those two delays to
  settle, as the first stage has for ``amp_ok``. Whichever way it settles, the
  next edge takes the low ``en``, so the last pulse still ends within 1.5 periods
  and the setup window after ``en`` falls.
- ``run`` falls 14.3 ns after ``en`` at the earliest, 4.6 ns after the latest end
  of the last pulse. The clear then finds ``good``, ``ready`` and the latch
  already low, and the squarer parks ``clk_raw`` behind a shut gate.
- A low pulse on ``en`` that spans no rising edge of ``clk_raw`` is not seen. One
  that spans an edge shuts the gate, and ``ready`` then waits for a new count of
  128 edges even where ``run``, the detector and ``amp_ok`` stayed up.

At power-up ``run`` is low. With ``en`` low the hold starts empty, and with ``en``
high the supply detector holds ``run`` low until the supply is in range (enable
extender notes). The clear then defines every register with ``clk_raw`` parked
and no edge, and the latch, transparent while ``clk_raw`` is low, passes the low
``ready``. When ``run`` rises, with ``en`` or at the detector's release, it
releases the clear while ``amp_ok`` is still low, so the first edges leave every register cleared whether or not the
release met the flip-flops' recovery time.

While ``amp_ok`` is low during start-up, ``amp_held`` is low as well and holds
every register cleared. It rises with ``amp_ok``, and the release then leaves the
second stage and the counter at zero whatever its timing, because their inputs
are zero until the first stage has taken the high ``amp_ok``.

Loss of the clock
~~~~~~~~~~~~~~~~~

The registers change only on edges of ``clk_raw`` or on the clear. While the
clock runs, ``ready`` falls on the second rising edge after ``amp_ok`` falls,
within 14.3 ns, and ``amp_held`` falls 21.9 ns after it at the earliest (ff_hot,
with mismatch), so the clear finds ``ready``, ``good`` and the gate's input low
already and changes nothing that the latch sees. The squarer follows the crystal down to about 50 mV while the
detector releases near 180 mV, so a decaying crystal keeps the clock running well
past that.

A crystal lost from an open or shorted pin stops the clock at once. The squarer
then rests with ``clk_raw`` high, ``amp_ok`` falls once the detector's hold node
has drooped below its reference, and ``ready`` falls when ``amp_held`` falls, with
no edge of ``clk_raw``. A clock that stops high leaves the latch holding the open
gate, so ``clk_out`` stays high with ``clk_raw`` and no pulse is cut, and the
latch takes the low ``ready`` once ``clk_raw`` falls. After a lost crystal the
squarer rests high, so ``clk_out`` stays high with ``ready`` low until the crystal
returns or ``en`` falls and the squarer parks. A clock that stops low leaves
``clk_out`` low.

Scratch copies of the ``threshold`` deck stepped the amplitude at ``xin`` from
0.5 V to zero at the five corners (commit a375d45, schematic detector and
amplitude hold, extracted bias). ``amp_ok`` fell 117 ns (ff_hot) to 490 ns
(ss_cold) after the step, 221 ns at tt, and ``amp_held`` 140 to 530 ns, 251 ns at
tt. The logic's path from ``amp_held`` to ``ready`` adds 1.59 ns in the flow's slow
view. The model bench gives a steady amplitude at ``xin`` of 0.49 V at ss_cold,
the corner with the largest motional current, so ``ready`` falls within 0.53 us of
a lost crystal at every corner, without mismatch.

A clock that stops with ``ready`` high and restarts just as ``amp_held`` falls can
bring a rising edge within the latch's setup time of the clear. This needs a clock
that pauses for more than the hold less two periods and resumes within tens of
picoseconds of the clear, and it is not covered.

Co-simulation
~~~~~~~~~~~~~

In the whole-circuit transient the RTL runs in ngspice through Verilator and
``d_cosim`` (``make cosim``). The wrapper ``celxo_ready_cosim`` gives the
co-simulation one input and one output vector because ``vlnggen`` reorders
ports. The bridges switch at half supply with 5 ps of delay and drive 30 ps edges.
``run`` and ``amp_held`` are ports of ``celxo_analog``, and every bench that
instantiates it wires them. The gate-level load of the logic puts the clear's and
gate on ``run`` and ``amp_held`` with the ten flip-flops' clear pins (51 fF)
behind it, and an and on ``en``, besides the clock pins on ``clk_raw``. With
``en`` falling 0.2 ns into a high phase, the ``clock`` bench at tt gave a whole
last pulse of 3.141 ns, the pulse of the next rising edge, with the clock at
155.531 MHz, 2.664 mA of supply current and ``ready`` at 0.911 us (``signoff sim
signoff/celxo.toml clock --corner tt`` at commit a375d45, extracted core and bias,
771 CPU-seconds).

Synthesis and flow
------------------

``make flow`` takes ``celxo_ready`` through the stock OpenROAD flow for
ihp-sg13g2 (``flow/celxo_ready.sh``, settings in ``flow/config.mk``, constraints in
``flow/celxo_ready.sdc``) and writes every file under ``build/flow``. The flow keeps
the platform's track grid and global-routing settings. ``clk_raw`` is
constrained at 6.43 ns with 50 ps of uncertainty and a 5% derate on every cell and
net, early and late. The flow repairs and times the kit's slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty views together. ``amp_ok`` and ``en`` are bounded at
2 ns to the synchroniser stage each enters. ``run`` and ``amp_held`` have no
timing relation to ``clk_raw``. Each falls when ``ready`` and the gate's input
have been low for more than a period, or with the clock stopped, and each rises
while the second stage and the counter take zeros, so that every register takes
its cleared value at the first edges. The SDC states both.

The fill leaves out the platform's decap cells. With ``sg13g2_decap_4`` and
``sg13g2_decap_8`` in the fill, the routed logic leaked 444.4 nA in the slow
1.35 V, 125 C view against 53.2 nA without (``make flow`` in a scratch copy of the
flow script with the platform's fill list, at commit a375d45), past the 57 nA that
the ``powerdown`` bench carries for the logic.

After routing, each view is loaded alone, the extracted parasitics are read again
and the worst setup and hold slacks are reported (``flow/report.tcl``). The power
figures take ``clk_raw`` at 155.52 MHz with ``en``, ``run``, ``amp_ok`` and ``amp_held`` held, the state in
which the ``clock`` bench measures the supply, so only the clock tree and the clock
pins switch. Leakage is also read from the kit's slow view at 1.35 V and 125 C,
the hottest it has, for the ``powerdown`` bench at ff_hot. The kit has no
fast-process view at 125 C. ``scripts/flow_figures.py`` turns the reports into the
``flow`` bench's figures.

Results of the routed design (``make flow`` at commit 24266d7, 57 cells,
938 um2 of cells in a 3484 um2 core):

.. list-table::
   :header-rows: 1

   * - Liberty view
     - Setup slack
     - Hold slack
     - Supply current
     - Leakage
   * - slow, 1.08 V, 125 C
     - 1.582 ns
     - 0.348 ns
     - 86.5 uA
     - 41.7 nA
   * - fast, 1.32 V, -40 C
     - 1.828 ns
     - 0.118 ns
     - 110.1 uA
     - 18.3 nA
   * - slow, 1.35 V, 125 C (power only)
     - 1.747 ns
     - 0.208 ns
     - 110.0 uA
     - 53.2 nA

The run has no routing, antenna, slew, capacitance or fanout violation. The
``clock`` bench carries 116 uA for the logic and the ``powerdown`` bench 57 nA, and
the project rows ``logic_supply_current`` and ``logic_leakage`` hold the flow's
figures to those allowances. Of the 110.1 uA, 47 uW of the 145 uW go to the clock
tree (six buffers) and 98 uW to the clock pins of the ten flip-flops and the
clock gate. The detailed router reached no violation at its fourth iteration. The
pins are placed by a constraint (``flow/pins.tcl``), the inputs on the left edge
and the outputs on the bottom edge. With the stock pin placer's own choice for
the port list with ``amp_held``, ``ready`` went to the right edge and the router
carried one Metal3 spacing violation between ``VDD`` and the ``ready`` pin's route
from its fourth iteration until its 27th, and the run took 511 CPU-seconds
against 160 with the constraint (``make flow`` at commit 778bd13).

The gate is the kit's integrated clock gate ``sg13g2_lgcp_1`` (instance
``clock_gate``), which has the latch and the AND of the RTL behind one clock pin.
The RTL instantiates it when ``SYNTHESIS`` is defined, as the flow's ``read_slang``
front end does, and keeps the ``always_latch`` model for Icarus and Verilator. The
stock platform lists the cell as don't-use, so ``flow/config.mk`` sets the list
without it. The latch's timing against the AND is then inside the cell. OpenSTA
times ``ready`` at the cell's ``GATE`` pin against the rising edge at its ``CLK``
pin with the setup and hold checks of the kit's Liberty view, reports the pin as a
clock gating-check end-point and counts it in the worst slacks above.
``flow/report.tcl`` writes both checks to ``celxo_ready_CORNER.gating.rpt``.

.. list-table::
   :header-rows: 1

   * - Liberty view
     - Gate setup slack
     - Gate hold slack
   * - slow, 1.08 V, 125 C
     - 5.332 ns
     - 0.537 ns
   * - fast, 1.32 V, -40 C
     - 5.942 ns
     - 0.191 ns
   * - slow, 1.35 V, 125 C
     - 5.705 ns
     - 0.320 ns

Reset test
----------

``make reset`` synthesises ``celxo_ready`` with Yosys (``read_slang``, the kit's
typical Liberty) and simulates the netlist in Icarus with the kit's cell models.
Icarus 13 rejects the models' ``ifnone`` edge-sensitive paths, so
``scripts/cell_models.py`` writes a copy without the specify blocks, which hold
only zero delays and timing checks, and drives each cell's ``delayed_*`` inputs
from the pins. The synthesis defines ``SYNTHESIS`` as the flow does, so the
netlist contains ``sg13g2_lgcp_1`` and the test runs the kit's model of it.

The test powers the logic up twice, on two instances side by side, and drives
the inputs as the macro does. Every input starts unknown.

- With ``en`` low at power-up, ``run`` falls 15 ns after ``en`` and the squarer
  parks ``clk_raw`` low, with no edge.
- With ``en`` high at power-up, the enable extender's power-on clear holds
  ``run`` low until the supply is in range, and the squarer parks ``clk_raw``.

That is the reset's defined point. ``amp_ok`` and ``amp_held`` stay unknown while
``run`` is low, because the logic must not depend on them then, and are low when
``run`` rises. ``clk_raw`` then rests high for 100 ns as the squarer does before
the crystal swings and runs at 155.52 MHz, ``amp_ok`` rises between two edges with
``amp_held`` 0.2 ns after it, and ``ready`` rises 130 edges later. After 20 gated
pulses ``en`` falls 0.2 ns into a high phase, ``run`` falls 15 ns later, ``clk_raw``
parks and ``amp_held`` falls 22 ns after ``amp_ok``. Both outputs are checked at
the defined point and at every change after it, and the test prints the number
of unknown values over both power-ups as ``unknown_outputs``, which must be 0. It
prints no figure, and so fails, if ``ready`` never rose or ``clk_out`` never
pulsed in either. ``make reset`` runs the same test on the RTL as well, and both
figures are judged. Both outputs were known throughout in both power-ups, on the
netlist and on the RTL (21 gated pulses each).

The planted fault ``tests/faults/reset_synchronous.patch`` makes the clear
synchronous to ``clk_raw``. With ``clk_raw`` parked no edge clears the registers,
and in a scratch copy with the patch applied ``make reset`` printed
``unknown_outputs = 6`` on the netlist and on the RTL, three in each power-up.

Logic testbench
---------------

``make rtl`` runs ``tests/rtl/celxo_model_tb.sv``, which connects ``celxo_ready``
to the real-number model (``model/celxo_model.sv``) in Icarus and prints
``failures``, which must be 0. The model's motional arm is scaled by 100 (L1 to
14.96 uH, C3 to 70 fF), so tau falls from 119.7 us to 1.197 us. With the model's
typical fit (-292.8 ohm of reactance) the clock then runs at 157.09 MHz instead of
155.54 MHz, because the core's reactance weighs more against the smaller arm, and
its noise floor is ten times higher. Neither changes what the logic sees.

The bench starts disabled, enables the model from its noise floor, takes the
amplitude down to a quarter while running, disables for 60 ns in a high phase and
re-enables while the amplitude is still above the detector threshold, then
disables for 2 us in a low phase. It then disables for 100 ns at 16 points spread
over a whole period of ``clk_raw`` and at 100, 10 and 1 ps before a rising edge,
re-enabling after each. It then loses the crystal 1 ns into a high phase and
1 ns into a low phase: the amplitude drops to the noise floor, ``amp_ok`` falls,
the squarer rests high, and the envelope grows again from the floor. It finally
disables in a high phase. The model holds ``run`` for 18 ns and ``amp_held`` for
28 ns. Throughout, it checks that:

- ``ready`` rises on exactly the 130th rising edge of ``clk_raw`` with ``amp_ok``
  and ``en`` high (two synchroniser stages and 128 counted edges), never earlier;
- ``ready`` changes only at a rising edge of ``clk_raw``, while ``run`` is low,
  or while ``amp_held`` is low with no rising edge for more than a period, and is
  never unknown;
- ``ready`` is low whenever ``amp_held`` falls within a period of a rising edge;
- ``clk_out`` rises only while ``ready`` and ``clk_raw`` are high, is never
  unknown, and every ``clk_out`` pulse lasts at least the model's ``clk_raw`` high
  time, at enable, at ``ready`` and at every disable;
- ``ready`` falls on the second rising edge after ``amp_ok`` falls and on the first
  after ``en`` falls, and ``clk_out`` follows ``clk_raw`` until then;
- the gate's latch and ``clk_out`` are low when ``run`` falls;
- ``clk_out`` and ``ready`` are low after each disable and ``clk_raw`` is parked;
- after a lost crystal ``ready`` falls exactly when ``amp_held`` does, ``clk_out``
  stays high with ``clk_raw``, and no pulse follows until ``ready`` rises again.

The bench passed with 450 ``clk_out`` pulses checked. The logic of the commit
before the amplitude hold, given an unused ``amp_held`` input, fails it 5 times,
the first with ``ready`` still high 28 ns after the crystal was lost. The planted
fault ``tests/faults/latch_high_phase.patch`` makes the latch of the simulation
model transparent in the high phase. The bench reports 27 failures on it, a
zero-width pulse at every rise of ``ready``.

``tests/rtl/celxo_ready_tb.sv`` runs in Icarus (``make test``). It models the
enable extender's hold of ``run``, the amplitude hold, and the squarer, which parks
``clk_raw`` low without ``run``, rests high with ``run`` and no signal, and can be
stopped at either level. It powers up with every input unknown and checks that
both outputs are known and low once ``run`` is low, also with ``amp_ok`` and
``amp_held`` unknown, and that no clock appears while the enabled squarer rests
high. It then checks the count of 128 edges, that the gate opens in a low phase,
that ``ready`` falls on the second edge after ``amp_ok`` and that no pulse is cut
when the amplitude is lost.

The amplitude is then lost at 14 points over a whole period, from 1 ps after a
rising edge to 1 ps before the next, each with the shortest (14.3 ns, the project
row's bound) and the longest (43 ns, above the longest mismatch sample) hold of
``amp_held``. ``ready`` must fall on
the second edge and be low when ``amp_held`` falls. The clock is stopped high and
stopped low with ``ready`` high, with either hold, and ``amp_ok`` falls 100 ns
later. ``ready`` must stay high until ``amp_held`` falls and be low just after it,
``clk_out`` must hold the level of ``clk_raw``, and once the clock resumes no
pulse may pass until a new count of 128 edges.

``en`` then falls at the same 14 points, each with the shortest (14.3 ns) and the
longest (23.8 ns) hold of ``run``. At each it checks that the pulse in progress is
not cut, that ``ready`` is low after the first edge, that every pulse is whole and
that ``clk_out`` is low when ``run`` falls. A disable shorter than the hold must
wait for a new count of 128 edges, and a low pulse on ``en`` between two edges must
cut no pulse. Throughout, ``ready`` may change only at a rising edge of
``clk_raw``, while ``run`` is low, or while ``amp_held`` is low with no rising edge
for more than a period. The test passed 1181 checks. The last pulse ended 4.66 ns
before ``run`` fell at the closest, with ``en`` falling 1 ps after an edge and the
shortest hold. The logic of the commit before the amplitude hold, given an unused
``amp_held`` input, fails 8 checks, all in the four clock stops: ``ready`` was
still high after ``amp_held`` fell, and pulses passed when the clock resumed. With
the shortest hold lowered to 12 ns, below two periods, the test fails 4 checks,
with ``ready`` still high when ``amp_held`` fell 1 ps and 200 ps after an edge.
The logic before that, which cleared ``ready`` on ``en``, failed 31 of the 475
checks that the test then made (commit d9505db).
