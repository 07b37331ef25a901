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

``tests/rtl/celxo_ready_tb.sv`` runs in Icarus (``make test``). It powers up with
``clk_raw`` and ``amp_ok`` unknown, parks ``clk_raw`` low as the squarer does while
disabled, and checks that every output is known; it then checks the count of 128
edges, that the gate opens in a low phase, that no pulse is cut when the
amplitude is lost or when ``en`` falls 0.2 ns into a high phase or in a low phase,
and that no clock appears while the enabled squarer rests high with no signal.
