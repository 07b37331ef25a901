Design notes: failures and fixes
================================

Each entry records a design failure met while building the macro, its cause and
its fix. Figures name the bench and corner that showed them (schematic level).

Core sizing from the bare crossover formula
-------------------------------------------

The first core (``cout`` 5.4 pF, ``co`` 12 pF, ``rs`` 2.5 kohm) was sized for a
crossover of 88 MHz from fx = sqrt(gm / (rs c1 c2)) / 2 pi and the crystal's 1.5 pF
alone across the pins. A scratch sweep of the core with an ideal 50 uA bias at tt
gave -57 ohm at 155.52 MHz and a crossover at 112 MHz. The sweep's real and
imaginary parts fit the nodal model only with 2.0 pF across the pins: the gate-drain
overlap of the 720 um PMOS and the coupling through the NMOS divider add about
0.5 pF to the crystal's shunt capacitance, and the bare formula leaves out how much
``rs`` loads the overtone when fx is only 1.4 times below it. With the across-pin
capacitance set to 2.1 pF (the measured 2.0 pF and 0.1 pF of wiring) the nodal
model gave ``cout`` 10 pF and ``co`` 20 pF, and the same sweep then gave -92.5 ohm
at 155.52 MHz with the crossover at 85.5 MHz.

Quiescent current above the mirror ratio
----------------------------------------

32 units of the bias diode draw 1.82 mA at tt from a 50 uA reference, 14% above
32 x 50 uA, because the mirror's drain sits at 0.70 V (the inverter's trip point)
against 0.41 V on the diode. The supply budget uses the measured current.

Effective gm of the inverter
----------------------------

The plan's 45 mA/V counted all of the NMOS gm. The divider at ``gn`` passes a
fraction k = 0.175 of the ``xin`` swing, chosen so that a 0.5 V amplitude moves the
NMOS gate by under 0.1 V (a transient of the mirror alone at tt gave a mean-current
rise of 14% at 80 mV and 22% at 100 mV of gate swing). The effective gm is therefore
gm_p + k gm_n = 22.3 + 0.175 x 20.5 = 25.9 mA/V at tt, and the PMOS at 720 um
(gm/Id near 12 V^-1) cannot make up the rest within the current budget: doubling its
width adds about 28% of gm but also doubles its 0.4 pF of gate-drain coupling
across the pins, which costs more overtone margin than the gm gains.

Running bench read values from the wrong plot
---------------------------------------------

The first ``running`` deck printed empty figures: ``linearize`` opens a new plot,
and vectors made before it (the probe minimum, the core current from ``meas``) were
no longer in scope. The deck now reads every value from the one linearized plot and
carries scalars between passes in shell variables.

Core overtone impedance at the fast cold corner
-----------------------------------------------

With an NMOS-referenced constant-gm bias the ``ac`` bench gave -73.3 ohm at ff_cold
against the -75 ohm limit, while ss_cold and ss_hot had only +27 and +30 ohm of
margin at the fundamental. Scaling ``cin``, ``cout`` or ``rs`` moved the two rows
against each other (2 pF more ``cout`` gained 10 ohm at ff_cold and cost 59 ohm at
ss_cold). Cause: the gm of ``mp`` spread from 0.79 to 1.23 of typical, because a
PMOS in moderate inversion does not follow an NMOS constant-gm reference, and the
output conductance of ``mn`` (0.72 mA/V) cost overtone impedance at every corner.
The bias was rebuilt around a PMOS replica of ``mp`` (spread 0.88 to 1.16), which on
its own left ff_cold at -70.9 ohm because the mirror error grows at 1.32 V. The fix
that held is a cascode on ``mn`` with its gate at 0.8 vdd: it halves the output
conductance and holds the mirror's drain near the diode's voltage. With ``rs``
lowered from 2.2 to 1.6 kohm the ``ac`` bench gives -81.8 to -94.1 ohm at the
overtone and at least +52 ohm at the fundamental over the five corners.

Power-down leakage of the cascoded mirror
-----------------------------------------

The first cascode bias switched its divider at the bottom, so the cascode's gate
went to ``vdd`` while disabled and the 256 um mirror leaked 11.9 uA at ff_hot
(``powerdown``). The switch moved to the top of the divider, so the cascode turns
off with the mirror, and the macro's power-down current fell to 2.4 uA.

Bias loop and wake-up
---------------------

The first bias loop overshot after the start-up kick and recovered in about 50 ns,
because 1 um PMOS mirrors put about 2 pF on the gate line. Mirrors of 0.5 um and a
kick device limited to 0.5 by 0.5 um fixed it. The boost that speeds ``vbn`` during
``wake`` first ended together with ``wake``, and the step coupled into the loop and
dipped the reference by 22%; the boost now ends about 20 ns earlier from its own RC.
An NMOS-only wake switch on ``rbn`` left ``gn`` 4 mV low by charge injection and the
core current then crept back through ``rbn`` for 81 to 89 ns at ff_cold; the core
now uses transmission gates on ``rbn`` and ``rbp``. A minimum-length start-up sensor
could not overcome its hold device at ss_cold (the loop stuck at 46.7 uA with
11.9 uA in the start-up branch); a scaled replica of the reference device fixed it.

Bias leakage
------------

In this kit a 0.5 um NMOS leaks about 46 nA/um at ff_hot against 7 nA/um at
0.13 um, so the degenerated device of the loop alone leaked 1.5 uA while disabled.
Series switches under the degenerated and start-up devices brought the bias to
0.3 uA. In the PMOS-referenced loop a PMOS switch in the NMOS mirror's drain could
not conduct at ss_cold, where the gate line sits near 0.43 V, and the loop
collapsed to 3.7 uA; matched NMOS switches in the mirror sources replaced it.

Squarer duty cycle
------------------

Two inverters gave 41.6 to 47.0% at ``clk_out``: the kit's 8x buffer rises more
slowly than it falls (up to 3.6% of duty at 1.08 V) and the clock gate and second
stage add to it at ss_cold. A sixteenth-size copy of the buffer's output stage
with a matching load now delays the falling edge of ``clk_raw`` by the same amount
at every corner, and the first stage's PMOS was sized to centre the result. A
100 kohm feedback resistor let the first stage's bias drift for more than 20 cycles
at ss_cold; 40 kohm settles in about 12.

Amplitude detector
------------------

The follower gates at first sat only 0.35 V up, so the sinks were in triode and
``amp_ok`` was high at rest; a 26 kohm drop lifts them by 0.26 V. A resistor
between the reference follower and its sink gave the threshold offset the wrong
sign; the drop now sits on the signal follower's gate. Signal leaking through that
resistor was rectified by the reference follower and moved ``ref`` as the
amplitude grew; a capacitor on the bias node removed it. With ``xin`` still
ringing after a disable the cells drew 3.8 uA at ff_hot; a supply switch on the
followers, a stacked sink and an output NAND with ``en`` brought it to 41 nA.

Bench wiring of the kit buffer
------------------------------

Two benches first connected ``sg13g2_buf_1`` as ``A X`` instead of the kit's
``X A`` order, so the buffer fought its source and ``en`` sat near 0.5 V. Every
figure of those runs was discarded and the benches were run again.

Analog enable held by the clock gate's latch
--------------------------------------------

The first fix for a disable early in a high phase held the analog blocks on with
``run = en | gate``, taken from the clock gate's latch. A review of the change found
that the squarer rests with ``clk_raw`` high when it is enabled and has no signal,
so a latch that powers up set would keep the macro on until a crystal starts, and
for ever without one. ``run`` now comes from ``en`` alone: ``celxo_enable`` passes
the rising edge at once and holds the falling edge for 14 to 24 ns (scratch runs of
the cell over the five corners and two crossings), which is more than 1.5 clock
periods, so the latch closes in a low phase before the squarer parks.

Wake pulse shorter than the bias settling at a crossing
-------------------------------------------------------

With slow transistors and fast passives (ss with bcs passives, 1.08 V, -40 C) the
wake one-shot, an RC of passives, gave 37.5 ns while ``vbn`` needed 38.8 ns to
settle with slow transistors. ``wake`` released ``gn`` 5 mV low and the core current
reached its 5% band only through ``rbn``, after 249 ns against the 100 ns limit
(scratch copy of the ``wakeup`` deck). The delay capacitor went from 1 to 1.3 pF:
the crossing now settles in 51 ns and the five corners in 46 to 73 ns.

Clock bench read the start-up blip as ready
-------------------------------------------

The ``clock`` deck starts from the zero state (``tran ... uic``), and the kit
buffer on ``ready`` crosses half supply within the first picoseconds before it
settles low. The first ``ready_us`` figures (1.3e-12 s at ss_cold) were that blip,
not the real assertion at 0.91 us seen in a scratch rerun with saved waveforms. The
measure now starts 20 ns into the run. The same deck also measured the supply
between two ``clk_out`` edges, which a dead core never makes, so the planted fault
would have voided the run instead of failing the row; the supply window is now
fixed in time and the edge measures start from zero.

No wake pulse after a short disable
-----------------------------------

The wake one-shot's ``dly`` and ``bdly`` discharged only through their own rppd,
whose RC is near 75 ns. After ``en`` was low for 30 or 60 ns (``run`` low for
only 6.5 or 36.5 ns, behind the enable extender) no wake pulse followed the
re-enable, and the core current settled through ``rbn`` in 2.39 and 2.43 us at
ss_cold. NMOS switches on ``en_b`` now empty CDLY and CBST while ``en`` is low.
With the schematic bias the ``wakeup`` bench, which re-enables after 30, 60 and
150 ns as well as from power-down, then gave 58.1 ns at tt, 71.0 ns at ss_cold,
73.1 ns at ss_hot and 46.4 ns at ff_cold for the worst case, the four cases
lying within 0.1 ns of each other. Every case now settles to the core current of the
case from power-down, and a case whose own final value differs from it by more
than 1% counts as unsettled, so a core still creeping through ``rbn`` cannot pass
on a final value of its own. A scratch copy without the re-arm switches gives
70.6 ns from power-down and no settled value after 30, 60 or 150 ns off at
ss_cold.

Dead bias loop read as started
------------------------------

With the start-up kick removed the loop stays in a low state at ss_cold, yet
``bias_final_ua`` read 24.9 uA and ``settle_ns`` 70.8 ns. The bias figure was
the current of every block but the core, and the self-biased squarer alone draws
24 uA. The bias block now has its own rail, and a case counts as settled only
when the core draws 9 to 19 times the bias rail current. The bias rail also
charges the one-shot's RC, about 19 uA at first (``vdd`` over RDLY) with a 75 ns
time constant, and
200 ns after enable that current still made a stuck loop read 1.5 to 2.6 uA, on
a core to bias ratio near the normal one. The last case of ``wakeup`` therefore
runs 350 ns, and ``bias_final_ua`` is taken there. With the planted fault
``bias_no_kick`` the bench gives 0.52 uA at ss_cold and 0.15 uA at ff_cold, and
no corner counts as settled. From a long power-down the loop still leaks its
way up at some corners (in 191 ns at tt), but after a short disable it stays low.

Bias rail against the vbn branch
--------------------------------

The bias-only row times the ``vbn`` branch. The first bias testbench timed the
bias rail, which settled in 101.6 ns at ss_cold with the schematic because of the
one-shot's charging current, while ``vbn`` itself had settled. The testbench now
reads the branch through a unit replica of MNVBN on ``vbn`` and prints the rail
figure beside it.

Generated transistors in the kit's DRC
--------------------------------------

The first drawn bias failed the kit's DRC in four ways, and every one came from
how the Magic generators were used. Guard rings painted as bare contact strips
had no diffusion or implant around their contacts. With joined gates the
generator's Metal2 gate bar ends 0.15 um from the bottom of a drain stub, and with
one gate contact per finger the Metal1 pads of a 0.5 um gate stand 0.08 um apart.
Narrow devices (0.3 and 0.5 um) put their own Metal2 gate pad within 0.11 um of the
source and drain stubs, and the stubs alone fall under the Metal1 and Metal2
area rules. The rings now have diffusion around a contact strip, each finger has
its own gate contact and the pads of a device are merged, narrow devices take
their gate through Metal1 down to a via of the layout's own, and the short stubs
are lengthened above the device.

Extracted bias slower at ss_cold
--------------------------------

With the extracted bias in place of the schematic, ``wakeup`` settles in 87.1 ns
at ss_cold against 71.0 ns, and the bias-only ``vbn`` branch in 87.2 ns against
71.1 ns. In the bias-alone run the last step out of the band comes when ``wake``
falls, and the wake pulse is 84 ns long in the extracted bias against 70 ns in the schematic
(reruns of the bias-alone deck at ss_cold). ``dly`` crosses half supply only 3 ns
later, from its 55 fF of wiring, but ``wake`` then falls 19.5 ns after that
crossing against 6.2 ns in the schematic. The one-shot's minimum-size inverter
and NAND turn the slow ramp on ``dly`` into edges on ``dly_b`` and ``wake_b``,
which now carry 42 and 44 fF of tracks and straps that span the block. The margin
is 13 ns. Shorter routes for those nets, or a sense inverter sized for the wiring,
are the fix if it must grow.
Overtone margin at the slow corners
-----------------------------------

The first whole circuit met the overtone row with -81.7 ohm at ss_hot and -82.1 ohm
at ss_cold, too little for the capacitance that layout adds across the pins (about
4 ohm for each 0.1 pF). The slow corners were gm-limited: the gate divider passed
only 0.13 to 0.15 of the ``xin`` swing to ``mn`` (the design value 0.175 left out
the wiring on ``gn``), so ``mn`` supplied about 14% of the gm. Raising the core
current instead moved the fast corners further past the peak of Re Z against gm
(scratch ``ac`` runs with 40 units of ``mn``: -89 ohm at ss_hot, -77 ohm at
ff_cold, 2.0 mA at tt). The fix was the divider: four units of ``ccn`` over two
of ``cgn`` give k of 0.35 to 0.41, which raises gm 20% at the same current.
``cin``, ``cout`` and ``rs`` were then set again so that the slow and fast corners
sit level, at -94.2 ohm (ss_hot) and -94.0 ohm (ff_cold) on the schematic.
Fundamental margin of the extracted core
----------------------------------------

The first extracted core met every ``ac`` row, but the least Re Z from 40 to 62 MHz
at ss_hot fell from +47.3 ohm (schematic core) to +8.8 ohm, and Re Z at 155.52 MHz
rose from -96.5 to -90.2 ohm (``signoff sim signoff/celxo.toml ac --corner ss_hot``,
extracted layout against ``--schematic``). Removing the extracted capacitors from
the deck one pair at a time showed that the fundamental figure falls by about
65 ohm per pF on ``xin``, and that the largest single load was 216 fF from ``xin``
to ``vdd``, nearly all of it in ``mp``. Most of that came from the guard rings: the
generator draws the ring's metal1 0.2 um from the gate pads, which put 0.45 fF a
finger on the gate.

The column transistors now have ring contacts and metal only on the sides away
from their gate rows (``xin`` to ``vdd`` 216 to 114 fF). Their metal2 strips cover
only the half under their own strap, which takes a third off the drain-source
coupling (``xout`` to ``vdd`` 169 to 117 fF). ``rs`` moved beside ``co``, which
shortened the ``fb`` route (``fb`` to ``vss`` 29 to 16 fF). The same run then gave
+20.0 ohm and -91.2 ohm. The rest of the loss is the bottom plate of ``co`` on
``xin`` (about 85 fF) and the devices' own contact and strip capacitance.

Core current creeping after the wake pulse at ss_cold
-----------------------------------------------------

With the 4:2 gate divider the ``wakeup`` bench at ss_cold marked the re-enables after
30, 60 and 150 ns as unsettled: each ended 4.6% above the core current of the case
from power-down, which was still creeping 200 ns after the enable (0.818 mA, against
0.857 mA at 2.5 us). A scratch rerun with the node voltages printed showed ``xin``
40 mV above ``xout`` through the whole wake pulse and ``gn`` 3 mV below ``vbn`` when
it ended. At 1.08 V and -40 C the wake transmission gates see about 0.1 V of
overdrive at mid-supply, so they could not pull ``xin`` (about 6 pF with ``cin`` and
``ccn``) to its operating point within the pulse, and what was left decayed through
``rbp`` against the Miller-multiplied ``co`` for microseconds. The gates across
``rbp`` and ``rbn`` and the inverter that drives ``wake_b`` are now twice as wide.
The same rerun then held the core current within 0.6% of its final value from
60 ns after the enable. Four times as wide overshot by 2% from charge injection.

Extracted core too slow for the transients
------------------------------------------

Magic writes every finger of a drawn MOS as a device of its own, so the extracted
core held 659 transistors against 24 in the schematic, and a ``wakeup`` run at
ff_cold took more than 8 minutes instead of under one. The per-finger netlist is
also not the drawn device: a lone one-finger PSP device carries its own edge
capacitances, and 360 of them give 7% more gate capacitance and 10% more gate-drain
capacitance on ``mp`` than the six 60-finger instances that are drawn (an ``ac`` run
of the device alone at 155 MHz; 6 x 60 and 1 x 360 fingers agree within 0.1%).
``scripts/merge_fingers.py`` merges parallel fingers into multi-finger devices, and
the macro simulates that netlist (13 transistors). At ss_hot the merged core gives
-96.7 ohm at the overtone and +32.9 ohm at the fundamental, the per-finger one
-90.7 and +17.7 ohm. The core's own configuration keeps signoff's per-finger
netlist, so its row is checked on the more pessimistic one.

Operating point lost at ss_cold from power-down
-----------------------------------------------

With the extracted core the ``wakeup`` deck at ss_cold failed its first operating
point (gmin and source stepping both failed, then "timestep too small"). The
extraction leaves a few nets at the resistor heads with capacitors only, and with
``en`` low most of the macro floats. ``rshunt=1e12`` in the simulator options gives
every node a 1 Tohm path to ground, which the run needs and no figure feels (1 pA at
1 V against nA leakage).

Running bench short of its steady state
---------------------------------------

The first ``running`` deck drove the pins for 1.2 us from the operating point
and took one secant step on the drive. Under drive the mean of ``xin`` follows
that of ``xout`` through ``rbp`` against the Miller-multiplied ``co``, with a time
constant of about 8 us at ss_cold, so the deck measured a core still on its way.
It ended at -22.1 ohm instead of -25 ohm at ss_cold (2.59 mA of drive, 0.2985 V
at ``xin``), and a 6.2 us run at 3 mA moved from -16.5 to -18.4 ohm without
settling. The deck now adds two bench paths, each an inductor and a conductance,
in parallel with ``rbp`` and ``rbn``. They settle both means within 200 ns, fade
out over 20 ns, and the window of 48 overtone cycles starts 20 ns later, on the
macro alone. The drive is searched by secant steps until Re Z is within 0.5 ohm
of -25 ohm (two or three runs a corner). A scratch run at ss_cold held the found
drive for 1.4 us after the fade: Re Z moved from -25.06 to -24.69 ohm and the
mean of ``xin`` by 2.9 mV, so the reported state lies within 0.5 ohm of the
settled one.

Least steady amplitude at the fast corners
------------------------------------------

The unsettled ``running`` bench put the least steady amplitude at 0.30 V, at the
slow corners. Settled, the amplitude at ``xin`` is 0.261 V at ff_hot and 0.282 V
at ff_cold, where the capacitors are 10% low and the core compresses harder, and
``xin`` carries up to 11.2% of second harmonic (ff_cold). The ``duty`` bench now
drives the least amplitude with the largest harmonics, and the detector's
highest threshold (175 mV at ss_cold, ``amp``) still lies 86 mV below the least
amplitude.

Clock frequency carried integration error
-----------------------------------------

At tt the ``ac`` bench gives Z = -94 - j284 ohm across the pins, so the crystal
should run 97 ppm above its series resonance (155.535 MHz), while ``clock``
reported 155.516 MHz. The gear method at a 20 ps step lowers an oscillator's
frequency by about (w h)^2 / 3, 127 ppm here. Scratch runs of the macro and
crystal alone at tt, read between 0.4 and 0.6 us from rising and falling zero
crossings of the pin voltage, gave -133 ppm against the ac prediction with gear
at 20 ps, -40 ppm with the trapezoidal rule at 20 ps and -16 ppm at 10 ps. The
rest, about -8 ppm, is the core still settling after the zero-state start. A
smaller error came from reading the period at ``clk_out``: the bridge into
``d_cosim`` sees a ``clk_raw`` edge only at the next time point, and at 20 ps the
``clk_out`` period over 32 cycles read 11 ppm lower than that of ``clk_raw``. The
deck now runs the trapezoidal rule at 15 ps, prints the frequency predicted from
an ac analysis of its own circuit beside the transient's, and reads the period
at ``clk_raw``, from rising and falling edges, while ``clk_out`` runs. A first
step of 15 ps left ff_cold at -49.8 ppm against the 50 ppm row, so the step is
12 ps. The difference is then -16 ppm (ss_cold) to -45 ppm (ff_cold), worst at ff_cold. Of it, about
12 ppm is the step's, and the rest is the core's reactance under drive and its
still-moving means, which the small-signal prediction leaves out.

Unused squarer bias
-------------------

The squarer's M11 sank ``ibias_sq`` (6 to 15 uA over the corners) into a diode
that biased nothing, because the first stage is deliberately not starved. M11
and the squarer's ``ibias`` port were removed. The bias block's output for it
was at first left open in ``celxo_analog``, where its PMOS sat at ``vdd`` and
carried no current. That PMOS (MPSQ) and the ``ibias_sq`` port were then removed
from the bias block.

Duty bench load
---------------

The ``duty`` bench loaded ``clk_raw`` with an ``sg13g2_lgcp_1`` and 6 fF for two
flip-flops. Yosys with ``read_slang`` and the kit's typical Liberty maps the
ready logic to 41 cells, with ten ``sg13g2_dfrbpq_1`` clock pins, an
``sg13g2_inv_1`` for the latch and the ``sg13g2_and2_1`` of the gate on
``clk_raw``. With those kit cells as the load a ``duty`` run took 236 s of CPU
against 50 s for a reduced load, in which each flip-flop's clock pin is an
``sg13g2_inv_1`` driving an ``sg13g2_inv_2`` (the flip-flop's own clock inverter
and its fan-out). The two gave 48.601% and 48.605% at tt, so ``duty`` and
``clock`` use the reduced load, with one real flip-flop on ``amp_ok``.

Overtone impedance with mismatch
--------------------------------

Ten mismatch samples a corner of the ``ac`` bench (``signoff sim
signoff/celxo.toml ac``, schematic) gave -75.03 ohm at ss_cold for sample 8,
0.03 ohm inside the -75 ohm limit, against -82.1 ohm without mismatch. The
spread is widest at ss_cold (sigma 3.4 ohm, against 0.3 to 1.8 ohm at the other
corners), where the core's nominal 0.86 mA spreads from 0.73 to 0.94 mA over the
samples. The least Re Z from 40 to 62 MHz fell to +15.8 ohm in
the same corner. The row passes, but with no margin, so the core's next sizing
must be checked against these samples and not against the corner alone.

Clock frequency above the small-signal prediction at ff_cold
------------------------------------------------------------

With the 4:2 divider and the drawn core the ``clock`` bench ran 38.9 ppm above the
frequency that its own ac analysis predicts at tt and 53.1 ppm above it at
ff_cold, against the project row's 50 ppm (``signoff sim signoff/celxo.toml clock``
at each corner). The 12 ps trapezoidal step lowers the frequency by about 12 ppm,
so the rest, about +65 ppm at ff_cold, is the core itself: the prediction takes
the reactance across the pins at rest, and the running core, whose ``mn`` now
swings with 0.4 of the ``xin`` amplitude, presents another one. The gated clock
stays well inside both frequency rows (155.535 MHz at ff_cold). The row stays in
``signoff/pending`` until the prediction uses the reactance at the running
amplitude.

The cause given here was later found wrong (Crystal arm lossier under rshunt): the
prediction took the arm at 25 ohm while the simulated arm presented 27.1 ohm. The
row now compares the clock with the reactance of the running core, taken in the
same run, and the small-signal prediction lies above the clock.

Logic supply current above its budget
-------------------------------------

The plan budgeted 50 uA for the ready logic, and the ``clock`` bench carried that
allowance. The routed logic draws 115.9 uA at the fast Liberty view with
``clk_raw`` at 155.52 MHz and its data inputs held (``make flow``). Each
``sg13g2_dfrbpq_1`` spends about 64 fJ of internal energy per clock cycle at
1.32 V, so the clock pins of the ten flip-flops and the latch take 108 uW, and
the clock tree that the flow builds for eleven sinks takes another 45 uW. The
allowance in the ``clock`` deck was raised to 116 uA, which adds about 66 uA to
the 2.49 mA that the last CI run measured at tt against the 3 mA limit, and the
project row ``logic_supply_current`` holds the flow to it.

Clock gate not mapped to the integrated cell
--------------------------------------------

The plan expected the glitch-free gate to become the kit's ``sg13g2_lgcp_1``.
Yosys maps the ``always_latch`` and the ``and`` to a plain latch
(``sg13g2_dllrq_1`` in the flow, ``sg13g2_dlhq_1`` with an inverter in the reset
test's synthesis) and ``sg13g2_and2_1``, and the stock platform lists
``sg13g2_lgcp_1`` as don't-use. OpenSTA infers no clock-gating check on the
``and2``, so the flow leaves the latch output against the falling edge of
``clk_raw`` at the gate unchecked, and the clock tree feeds the two from different
branches. The routed run shows 0.16 ns of margin at the fast view, read by hand.

The RTL now instantiates ``sg13g2_lgcp_1`` when ``SYNTHESIS`` is defined, which the
flow's ``read_slang`` front end and the reset test's synthesis both do, and keeps
the latch and the ``and`` for simulation. ``flow/config.mk`` drops the cell from the
platform's don't-use list. The latch's timing against the ``and`` is inside the
characterised cell, and OpenSTA reports ``ready`` at the cell's ``GATE`` pin as a
clock gating-check end-point with the Liberty setup and hold checks. The hold
check is the tighter one, with 0.149 ns of slack at the fast view and 0.443 ns at
the slow view (``make flow``). The cell also lowered the logic current at the fast
view from 115.9 uA to 110.3 uA. The change was made in the commit "Clock gate on
the kit's integrated cell sg13g2_lgcp_1 in synthesis", and it is not an open item.

Fifth overtone not suppressed
-----------------------------

With a fifth-overtone branch in the bench crystal (259.2 MHz, R5 of 50 ohm,
assumed) the project row ``re_z_fifth_overtone`` fails. The ``ac`` bench (``signoff
sim signoff/celxo.toml ac``, drawn core and bias extracted, commit 4c16c7d) gives
-54.6 ohm at tt, -68.2 ohm at ff_cold and -61.7 ohm at ff_hot at 259.2 MHz, against
the -50 ohm that the row requires. ss_cold and ss_hot meet it (-41.3 and -40.7
ohm). At 13 of the 16 crossings of ``make crossings`` the figure lies below
-50 ohm as well (doc/crossings.rst).

The cause is the shape of the real part. The high-pass feedback through ``rs``
only turns it positive below the crossover (64 to 103 MHz over the corners).
Above the overtone the negative real part falls off slowly, and it stays largest
where gm is highest, because there the peak of the curve lies at a higher
frequency. The fast corners, which run past the peak at 155.52 MHz, are
therefore the worst at 259.2 MHz.

No fix has been made, and the row stands in ``signoff/pending``. The figure
depends on the assumed R5. A crystal whose Q falls in proportion to frequency
would have R5 near 69 ohm, 0.8 ohm above the worst corner. The third overtone
also grows faster from rest, by ``(|Re Z| - R3) / (|Re Z| - R5)`` for the same
motional inductance, which is 4.2 at ff_cold. Whether the running third overtone
then suppresses the fifth was not simulated. A fix in the core would have to
roll the negative resistance off above the overtone without losing the -75 ohm
at ss_hot, for example a lower gm at the fast corners or a pole at ``xout``.

Three changes to the core were tried on its schematic (``signoff sim signoff/celxo.toml
ac --schematic --samples 0`` with the core's netlist edited, ideal resistors and
capacitors, Re(Z) at 155.52 and 259.2 MHz):

.. list-table::
   :header-rows: 1

   * - Change
     - ss_hot
     - tt
     - ff_cold
   * - none (schematic)
     - -96.4 / -41.0
     - -110.3 / -54.6
     - -97.1 / -67.2
   * - 60 ohm and 150 ohm in series with the gate of ``mp``
     - -98.8 / -40.0, -100.0 / -36.3
     - -116.1 / -54.6, -122.0 / -51.3
     - -107.6 / -69.5, -120.8 / -68.3
   * - 20 ohm and 40 ohm between the drains and ``xout``
     - -96.4 / -40.6, -96.3 / -40.1
     - -111.9 / -54.1, -113.1 / -53.6
     - -102.7 / -67.3, -107.6 / -67.1
   * - 0.4 pF and 0.8 pF across the pins
     - -80.6 / -35.4, -68.2 / -30.9
     - -88.5 / -46.2, -72.5 / -39.5
     - -74.2 / -55.0, -58.4 / -45.8

A pole in the gate or the drain rotates the core's current and raises the
overtone's negative resistance, but leaves the fifth overtone's within 3 ohm.
Capacitance across the pins lowers both, the overtone faster, so the fifth
overtone reaches -50 ohm only after the overtone has fallen below -75 ohm at
ff_cold. A passive loss cannot tell the two apart either: a conductance that grows
as the square of the frequency, the fastest an RC network gives, becomes a series
resistance across the pins that is the same at both. At ff_cold the core's gm lies
above the overtone's optimum and below the fifth overtone's, which is what cancels
the fifth overtone's loss, so the fix is a core current that falls at the fast
corners, a change of the bias block. It was not made here, and the row stays unmet
with its best figure, -68.2 ohm at ff_cold (extracted).

Wake-up creep at ss with bcs passives
-------------------------------------

``make crossings`` (commit 4c16c7d, drawn core and bias extracted) fails the
``bias_wakeup`` row at ss_bcs_cold (ss, 1.08 V, -40 C, bcs passives). The core
current enters its 5% band 63 ns after ``en`` in every case, but the cases from
power-down and after 30 ns off end 1.36% below and 1.06% above the final current
of the longest case, and the ``wakeup`` bench counts a case that ends more than
1% away as never settled. The drift is the slow one that the bench describes at
ss_cold, where the mean of ``xin`` keeps moving the core current after the wake
pulse, and it is larger at this crossing. Its cause in the circuit was not traced
further. No fix has been made, and the crossing is listed in ``signoff/pending``.

Start-up record lost its preset at time zero
--------------------------------------------

The first start-up deck preset the overtone arm through the inductor's initial
current and started the transient with ``uic``. The supply step at time zero put
0.13 V across the arm, which replaced the 33 nA preset (ss_hot, S = 150) by the
arm's response to the power-up within picoseconds. The deck now starts from the
operating point with ``en`` low, and the preset circulates through a source
across each inductor that opens in the first picosecond.

Noise bench read no spectrum
----------------------------

With ``save`` naming a few nodes, ngspice kept no data of the ``.noise``
analyses. Without it, ``onoise_spectrum`` was still not found, because after each
``.noise`` the integrated plot is the current one. The deck now saves everything
and reads each spectrum from its own plot (``noise1``, ``noise3`` and so on).

Crystal arm lossier under rshunt
--------------------------------

The ``clock`` bench predicted the same small-signal frequency, 155.526 MHz, at all
five corners (CI run at the commit "CI installs and checks numpy for the model
bench"). Its AC analysis took the overtone arm out of the measured impedance with
the arm's formula, 25 ohm at series resonance, while the simulated arm presented
27.14 ohm. ``rshunt=1e12`` puts 1 Tohm from every node to ground, and the node
between the arm's inductor and capacitor swings 1.46 MV for each ampere of motional
current, so the shunt dissipates as 2.1 ohm in series with the arm. The deck now
takes the arm's impedance from its simulated current, and prints it
(``r_arm_ohm``). The ``clock`` and ``reenable`` benches therefore run a crystal
about 8% lossier than the bench crystal, which errs towards a slower start. The
start-up record scales L1 down by 150, so there the shunt adds 0.1 milliohm. A
shunt of 1e15 ohm removed the loss but lost the wake-up from power-down at ss_cold
(the case ended 1.15% from the final current), so the option stays at 1e12 ohm.

The earlier note on the clock above its small-signal prediction rested on this
error. With the arm's simulated impedance the prediction is 155.533 to 155.540 MHz
over the corners, and the gated clock runs 19 to 39 ppm below it, of which the
12 ps trapezoidal step accounts for about 12 ppm (CI run at the commit "Datasheet:
ff_hot supply figure and the wake pulse").


Model compression from the surface alone
----------------------------------------

The first fit of the model scaled the small-signal Re(Z) by the describing function
of the DC transfer surface, taken along the pins' ratio at rest (``xout`` 2.6 times
``xin`` and 105 degrees ahead at tt). It never reached -25 ohm below 1 V at ``xin``,
where the sine-driven core presents -25 ohm at 0.40 V. Two things were missing. The
feedback network's own real part (+19 ohm at tt with the core's conduction
cancelled) does not compress, and the ratio of ``xout`` to ``xin`` changes as the
core compresses (0.83 at the steady state). A balance at the fundamental alone, with
the network's answer to the core's current, gave 4.7 mA of motional current at
-25 ohm at tt against 4.08 mA on transistors (15% high). With the second and third
harmonics of the core's current in the balance the model lands 3.8 to 8.7% above
the transistors at the five corners (``doc/model.rst``).

Clock gate's input moved by en between clock edges
--------------------------------------------------

The ready logic cleared ``ready``, the clock gate's input, asynchronously while
``en`` was low. ``en`` has no timing relation to ``clk_raw``, so it could fall
within the setup time of the gate's latch before a rising edge and leave the latch
metastable for that edge, while the datasheet said that a disable never cuts a
pulse. The SDC declared ``en`` false because it is released only while
``clk_raw`` is parked, which holds for its rise but not for its fall. The logic
now takes ``en`` into the second synchroniser stage and clears its registers on
``run``, a new input, so ``ready`` changes only just after rising edges of
``clk_raw``. The last pulse ends at most 1.5 periods after ``en`` falls, 4.6 ns
before the earliest fall of ``run``. A second stage for ``en`` would have held the
gate open for up to 2.5 periods (16.1 ns), past that fall (14.3 ns). The unit test
and the logic testbench now disable at phases over a whole period, down to 1 ps
before a rising edge, and check that ``ready`` moves only on edges and that the
gate is shut when ``run`` falls. The earlier logic fails 31 checks of the unit
test. The ``clock`` bench at tt (``signoff sim signoff/celxo.toml clock --corner
tt`` at commit d9505db, extracted core and bias, the logic's clear pins on
``run``) gave a whole last pulse of 3.19 ns after ``en`` fell 0.2 ns into a high
phase, against the project row's 2.89 ns, with the clock at 155.531 MHz and
2.558 mA of supply current. The same bench on the earlier logic (commit 03463c9,
in a scratch copy) gave 3.196 ns, for the pulse in progress when ``en`` fell,
which was then the last.

Reset test blind to a synchronous clear
---------------------------------------

The reset test held ``en`` low and clocked ``clk_raw`` sixteen times, sampling the
outputs from the second edge. The logic with the clear of its counter and
``ready`` made synchronous to ``clk_raw`` passed it with no unknown output (a
scratch run), because those edges cleared the registers. In the macro
the squarer parks ``clk_raw`` whenever ``run`` is low, so no edge comes and
``ready`` would stay unknown from power-up until the clock runs. The test now
brings ``run`` low with ``clk_raw`` parked and checks both outputs at that point
and at every change after it, through a whole ready cycle and a disable, with the
inputs driven as the macro drives them. The synchronous clear is a planted fault
against ``logic_reset``. In a scratch copy with the patch applied, ``make reset``
printed ``unknown_outputs = 5``.

Power grid too narrow for the smaller logic
-------------------------------------------

With the new ready logic, 842 um2 of synthesised cells against 865 um2 before,
the floorplan at 25% utilisation gave a 93.03 um die instead of 93.84 um, and the
platform's power grid stopped the flow with PDN-0185 (52.92 um too narrow for the
TopMetal2 straps). The same happened with the flow's own track grid and with the
platform's. The utilisation is now 22%. The flow had also replaced the platform's
track grid (``flow/make_tracks.tcl``) and raised the global router's layer
adjustment from 0.05 to 0.3 (``flow/fastroute.tcl``) with no recorded reason, and
with them the detailed router carried one violation from its third iteration to
its twentieth. Both files were dropped for the platform's own. The detailed router
then reached no violation at its third iteration, with no other violation and
positive slack in both views (``make flow`` at the commit "Flow uses the
platform's track grid and global-routing adjustment").

Thin signal returns
-------------------

Every figure of the core had come from an extraction of capacitance alone. With
``parasitics = "rc"`` on the cell, in a copy of ``signoff/core.toml`` kept under
``build/``, the ``core_ac`` deck at ss_cold gave -19.1 ohm at 155.52 MHz against
-86.5 ohm without resistance (commit "Results and CI time of the clean-clone run at
the last code change"). Shorting the extracted resistance of every net but one put
44.5 ohm of the loss on ``vss`` and 30.5 ohm on ``xout``, under 2 ohm each on
``xin`` and ``vdd`` and 0.3 ohm on ``nd``. A nodal solve of the extracted netlist
gave 39 ohm from the bottom plates of ``cout`` to the ``vss`` port, 48 ohm from
those of ``cin`` and ``cgn``, 34 ohm from those of ``cc``, 35 ohm from the ``xout``
port to the top plates of ``cout`` and 3.3 ohm from the sources of ``mn``.

The cause was the wiring, not the extraction. Every one of these paths passed
through stacks of single cuts, at 9 ohm for each Via2 to Via4 in the kit's process
specification. The return of ``cout`` ran 70 um down a 1 um metal4 line to a
0.6 um metal3 track, that of ``cin`` and ``cgn`` along 1 um metal4 lines to the
shield and down it, and ``xout`` reached ``cout`` along a 1 um metal3 line and a
single-cut stack up to topmetal1. ``cout`` has 109 ohm of reactance at the
overtone, so these resistances came almost in full off the negative real part.

The bottom plates of ``cout``, ``cin``, ``cgn`` and ``cc`` are now one metal5
sheet, which also covers the NMOS column and carries the ``vss`` label. The
sources of ``mn`` reach it through metal4 straps and via rows, ``xout`` rises from
a plate beside the PMOS column through via arrays to a topmetal1 strap into
``cout``, and the ``xin`` bus runs in metal4 and metal5 into the foot of ``co``
(core design notes, Signal returns and pin wiring). The drawn paths have 0.21 to
0.64 ohm by hand count. The resistance extraction at ss_cold at the commit "Core:
metal5 over the xin bus into the foot of co" gives -85.4 ohm against -86.2 ohm
without resistance, and -88.2 ohm against -89.2 ohm at ss_hot. The cell kept its
outline.

The redraw also showed that the fundamental margin is sensitive to resistance in
series with ``rs``, by about a quarter of an ohm for each ohm at ss_cold. Its
single-cut stacks had put 45 ohm on the ``xout`` side and 34 ohm on the ``co``
side. Both ends now have via arrays, and the extraction gives about 7 ohm on
each. Even so, resistance lowers the least Re Z from 40 to 62 MHz of the
``core_ac`` deck, which has no row on it and no pin routes, from +3.0 to -8.6 ohm
at ss_cold and from +15.3 to +3.1 ohm at ss_hot. The macro's fundamental row is
simulated without resistance (+30.0 ohm at ss_hot), so about 12 ohm of its margin
stands against wiring resistance that its bench does not carry. The metal added
to the pins cost 2.9 ohm of that row (from +32.9 ohm), and a metal4 strap over the
drain straps of ``mp``, which added 36 fF from ``xout`` to ``vdd``, was taken out
again for that reason.

Two parts of Magic's resistance extraction were checked. Five short pieces at the
ends of the poly resistors are isolated nodes in both extractions, with 4 to
16 fF each to their neighbours. The resistance extraction ties each to ground
through 1e15 ohm, which adds no path. The p-well (3 kohm/sq in the kit's Magic
rules) and the high-value resistors that the extraction puts in parallel with the
metal were tested together by shorting every extracted resistor above 1 kohm
(1963, on every net) in the extracted netlist at ss_cold: the overtone moved from
-85.4 to -85.5 ohm and the fundamental from -8.6 to -1.7 ohm. The overtone
figure therefore does not rest on them, while about 7 ohm of the fundamental's
loss does. Which of those resistors are physical was not settled, and the hand
count does not include them.


Detector threshold on an ideal bias current
-------------------------------------------

The ``amp`` and ``threshold`` benches fed the detector an exact 10 uA from a bench
mirror at every corner, while the bias block gives ``ibias_pk`` 6.0 uA at ss_cold
and 15.1 uA at ff_hot. The drop across R2 follows that current, so on the real
bias the threshold is lowest at ss_cold and highest at ff_hot, the reverse of the
bench's order. With the detector on the extracted bias block and R2 at 22 um, ten
mismatch samples at ss_cold gave 101.4 to 143.5 mV (scratch run of the
``threshold`` deck at the commit "Results and CI time of the clean-clone run at the
last code change", schematic detector), 1.4 mV inside the project row's 100 mV.
Both benches now take ``run`` from ``celxo_enable`` and the detector's currents
from the extracted ``celxo_bias``, wired as in the macro, and R2 is 29 um long. The
mismatch samples then span 122.6 to 167.8 mV at ss_cold and 178.9 to 221.1 mV at
ff_hot (detector notes, Results).

Supply current read below the steady amplitude
----------------------------------------------

The ``clock`` bench preset the crystal at 2 mA of motional current and read the
supply current at about half the steady amplitude, while ``running`` finds 4.09 mA
at tt. The bench now presets the crystal at the steady current for its supply
(4.1 mA at 1.2 V) and prints the motional current over the supply window.
Because the envelope no longer grows, the guard against a dead core is a growth
above -0.5 e-folds per tau instead of a growing envelope. At tt the motional
current over the window is 4.09 mA, the envelope moves by -0.006 e-folds per tau
and the macro draws 2.67 mA with the logic's allowance, against 2.56 mA at the
2 mA preset (``clock`` at tt at the commit "Clock bench presets the crystal at its
steady motional current and prints frequency and supply only while the envelope
holds", extracted core and bias).

CI over its CPU budget with the bias block one device a finger
---------------------------------------------------------------

Once the detector benches took their bias from the extracted bias block and the
``clock`` bench ran at the steady amplitude, the clean-clone run of ``.ci/run``
at the commit "Merge branch 'wt-benches'" took 200.9 CPU-minutes and 35 min 27 s
on 8 cores, past the 200 CPU-minute budget. The macro's transients simulated the
bias block from signoff's own extraction, in which Magic writes every finger as
a device of its own: 133 devices against 53 in the schematic. The macro now
takes the bias block, like the core, from the extraction with its parallel
fingers merged (``scripts/merge_fingers.py``, 65 devices). ``wakeup`` at ss_cold
then took 69 CPU-seconds against 138 and gave 86.93 ns and 66.21 uA against
87.01 ns and 66.22 uA (``signoff sim`` at one corner, before and after).

The ``clock`` bench also lost 0.1 us of its transient: the supply is now read
over the same 33 whole cycles as the frequency, the late envelope reading moved
to 1.07 to 1.17 us and the disable to 1.18 us, 29 ns after the frequency window
ends at ss_hot, the latest corner (``signoff sim`` at ss_hot: 523 CPU-seconds,
-24.49 ppm and a 3.143 ns last pulse, against -24.49 ppm and 3.135 ns in the CI
run named above).

Netlist form of the drawn devices
---------------------------------

The macro's benches simulated the drawn core and bias from Magic's extraction with
the fingers merged into multi-finger devices at ``pre_layout=0``. At that setting
the kit's PSP subcircuit takes about 9 nm off the overlap length ``lov``, shifts
``dlq``, and divides the outer fringe capacitance ``cfrw`` by ``ng`` in either
setting, because it expects the extractor to add the capacitance between the gate
and the device's own contacts and metal1. Magic supplies less than half of it.
The merged form therefore left out a fifth of the gate-drain capacitance of
``mp``, net of what Magic adds, and gave the widest fundamental margin of every
netlist form (+30.1 ohm
at ss_hot in the macro's ``ac`` bench at the commit "README: CI time of the
clean-clone run at d2aa01b, bench by bench; wall time within the aim, so ci_time
leaves the open items", against +5.0 to +15.3 ohm in the other forms).

``make slice`` draws one 60-finger slice of ``mp`` with the core's own drawing
procedures (``layout/slice_mp.tcl``), extracts it with ``signoff extract``, and
measures each form at the core's operating point at tt (``xin`` and ``xout`` at
0.711 V, 155.52 MHz, ``benches/slice_mp.sp``). ``cgd`` is read at the gate with
the drain driven. The figures are for the slice, at the commit "Merged extraction
keeps the kit's device capacitance (pre_layout=1); make slice compares one slice
of mp in each netlist form" (349eaac); ``mp`` is six such slices.

.. list-table::
   :header-rows: 1

   * - Form
     - cgg (fF)
     - cgd (fF)
   * - schematic device (``ng=60``, ``pre_layout=1``)
     - 296.5
     - 46.0
   * - one device a finger, ``pre_layout=0``, with Magic's capacitance (signoff's own netlist)
     - 294.5
     - 49.6
   * - one device a finger, ``pre_layout=1``, with Magic's capacitance
     - 353.0
     - 65.7
   * - merged, ``pre_layout=0``, with Magic's capacitance
     - 270.7
     - 37.7
   * - merged, ``pre_layout=1``, with Magic's capacitance
     - 329.2
     - 53.8
   * - Magic's capacitance of the slice alone
     - 32.7
     - 7.8
   * - Magic's capacitance of the generated device alone
     - 28.1
     - 6.8

At ``pre_layout=1`` the merged device equals the schematic device to the last
digit, so the kit's model leaves 16.1 fF of ``cgd`` and 58.5 fF of ``cgg`` of the
slice to the extractor at ``pre_layout=0``. Inside the generated device Magic
finds 6.8 fF from the gate to the drain strips and 6.7 fF to the source strips,
all of it fringe between the poly and the metal strips over the contacts, because
the kit's Magic rules hold no sidewall term between poly and a diffusion contact.
It also finds 14.5 fF from the gate to the well and substrate, which neither
model setting holds. The slice's straps add only 1.0 fF of ``cgd``. One device a finger at ``pre_layout=0``
comes close in ``cgd`` only because each lone finger keeps the whole ``cfrw``,
which adds 11.9 fF that the kit's multi-finger device does not have, and it
still falls 21 fF short in ``cgg``.

No form counts every capacitance exactly once. Merged at ``pre_layout=1``, the
device is the kit's own and Magic adds its wiring, and the one term counted twice
is Magic's gate-to-strip fringe inside the device (6.8 fF of 53.8 fF of ``cgd``,
13.5 fF of ``cgg``). Merged at ``pre_layout=0`` it falls 9.3 fF of ``cgd`` short
of the schematic device with the wiring. How much of the 16.1 fF the kit means
for the metal strips that Magic already counts cannot be read here. If none, the
merged form at ``pre_layout=1`` counts every term once; if all, it counts 6.8 fF
twice and signoff's own netlist lies nearer. The merged form at ``pre_layout=1``
is taken, because it is the heavier of the two and the worse for both Re(Z) rows,
and it runs about eight times faster than one device a finger. ``scripts/merge_fingers.py`` now writes every MOS of a drawn
block at ``pre_layout=1``, merged or single.

With this form (commit 349eaac, ``signoff sim signoff/celxo.toml ac --corner C -j 1``,
extracted core and bias) the binding rows stay met:

.. list-table::
   :header-rows: 1

   * - Corner
     - Re(Z) at 155.52 MHz (ohm)
     - least Re(Z) 40 to 62 MHz (ohm)
     - ten mismatch samples, 155.52 MHz (ohm)
     - ten mismatch samples, 40 to 62 MHz (ohm)
   * - ss_hot
     - -90.2
     - +5.0
     - -91.9 to -87.9
     - -10.4 to +14.4
   * - ss_cold
     - -91.5
     - +14.5
     - -96.1 to -87.5
     - -12.9 to +40.9

Five of the ten samples at ss_hot and two at ss_cold fall below zero from 40 to
62 MHz. No row judges those samples, but the fundamental margin is now thin.
``wakeup`` at ss_cold gave 87.5 ns and 66.2 uA (86.9 ns and 66.2 uA before),
``running`` at ss_hot +83.4 ohm from 40 to 62 MHz under the overtone (+92.2 ohm
before), and ``model`` at ff_cold a steady amplitude 9.7% above the transistor
core's (8.8% before) with start-up in 4.89 tau (commit fc1a2ac, whose circuits and
benches for these runs are those of 349eaac).
The core's own configuration still judges signoff's netlist, one device a finger
at ``pre_layout=0``, which is now the lighter one.

Supply read before the core's bias had settled
-----------------------------------------------

The ``clock`` bench starts from ``uic`` and read the supply on a core still on its
way: over the supply window ``gn`` sat 10 mV below ``vbn`` and the mean of ``xout``
33 mV above that of ``xin``, which settle through ``rbn`` and through ``rbp``
against the Miller-multiplied ``co`` over microseconds. The bench now carries the
``running`` bench's settling paths, in parallel with ``rbp`` and ``rbn`` and faded
out from 0.55 to 0.6 us, before ``ready`` rises. The transient keeps its length,
and the macro runs alone through every window. It prints what is left of both
offsets over the supply window.

At tt on the final deck (``signoff sim signoff/celxo.toml clock --corner tt -j 1``
at the commit "Clock bench reads the settling offsets from difference vectors",
extracted core and bias, merged at ``pre_layout=1``) ``gn`` sat 0.14 mV above
``vbn`` and ``xout`` 1.0 mV above ``xin``. The macro drew 2.715 mA with the logic's
allowance, the clock ran at 155.529 MHz, 17.7 ppm below the frequency that the
running core's reactance gives, the last pulse was 3.146 ns and ``ready`` rose
after 0.911 us. The run took 737 CPU-seconds. The supply row had read 2.67 mA in
the CI run at the commit "Clock bench reads the supply over the frequency window
and disables at 1.18 us, 0.1 us shorter". The dead-core guard still holds: the
same deck with the gate of ``mn`` grounded gave an envelope falling by 1.88
e-folds per tau, against the -0.5 below which frequency and supply are not
printed (scratch copy without the logic's library, so only the analog transient
and the envelope reading ran).

Dead-core fault on the longest bench
------------------------------------

The planted dead core (``tests/faults/mn_gate_grounded.patch``) was aimed at
``clock_typical``, so the fault reran the ``clock`` bench, CI's longest, for 8.3
minutes. A dead core turns Re(Z) at 155.52 MHz positive at every corner (+18.1 to
+24.5 ohm in a scratch copy with the patch applied, ``ac`` at the five corners
in 23 CPU-seconds, commit d9e4607), so the fault now fails ``re_z_overtone``.

run reached the logic by a flattened node name
----------------------------------------------

The top cell and the ``wakeup`` bench wired the ready logic's ``run`` input, and
the load of its clear pins, to ``xanalog.run`` and ``xdut.run``. ngspice joins such
a name to the subcircuit's inner net, but only while the instance keeps its name.
In a scratch deck with the analog macro of commit 61580f2 instantiated as
``xmacro`` and 1 kohm from ``xanalog.run`` to ground, ``run`` inside the macro sat
at 1.2 V while ``xanalog.run`` sat on a node of its own at 0 V, with no warning (tt).
No layout or LVS of the assembled macro can carry such a connection. ``run`` is now
a port of ``celxo_analog``, and every bench that instantiates it wires it.
Measurement probes of inner nets stay in the benches.

ready stayed high when the clock stopped
----------------------------------------

The ready logic cleared only on edges of ``clk_raw`` or while ``run`` was low.
With the clock stopped, ``amp_ok`` falling reached no register, and ``ready`` stayed
high with no clock behind it. A decaying crystal was covered, because the squarer
follows it down to about 50 mV while the detector releases near 180 mV, but an
open or shorted pin stops the clock at once. The unit test's clock-stop cases,
run on the logic of commit 61580f2 with an unused ``amp_held`` input, fail 8
checks: ``ready`` was still high after the hold and pulses passed when the clock
resumed. A clear that needs no edge may not move the clock gate's input near a
rising edge of a running clock (Clock gate's input moved by en between clock
edges), so the logic now also clears on ``amp_held`` from a new leaf cell,
``celxo_amplitude_hold``, which follows ``amp_ok`` up at once and down after
21.9 to 42.2 ns over the corners with mismatch, more than the 14.3 ns in which a
running clock takes ``ready`` low (enable and ready notes, Amplitude hold).

Amplitude hold leaked at ff_hot
-------------------------------

The first amplitude hold, drawn with the enable extender's sizes and one 2 um
reset device, drew 57.4 nA at ff_hot with ``amp_ok`` low (scratch run of the cell
alone, uncommitted, on commit 61580f2), and the ``powerdown`` bench rose by 77 nA. In this kit a 0.13 um PMOS leaks about 15 nA/um at
ff_hot against 1.4 nA/um at 0.5 um, while an NMOS leaks least at 0.13 um (7 nA/um).
The two PMOS devices that are off while disabled are now 0.5 um long, the off
NMOS devices are 0.15 to 0.3 um wide and the reset device is a stacked pair. The
cell draws 14.7 nA (the same scratch run at commit a375d45), and its least hold
over the corners moved from 22.1 ns (ff_cold) to 22.7 ns (ff_hot).

Detailed router slowed by the pin placer's choice
-------------------------------------------------

With ``amp_held`` added to the ready logic's ports, the stock pin placer put
``ready`` and ``clk_out`` on the right edge, and the detailed router carried one
Metal3 spacing violation between ``VDD`` and the ``ready`` pin's route from its
fourth iteration until its 27th. The run ended clean but took 511 CPU-seconds
against 168 for the logic of commit 61580f2 (``make flow`` at commit 778bd13 and
in a scratch copy of 61580f2). A pin constraint now puts the inputs on the left
edge and the outputs on the bottom edge, the sides that the placer chose before,
and the router reaches no violation at its fourth iteration (160 CPU-seconds).

No wake pulse after a re-enable just past the hold
--------------------------------------------------

``run`` fell after the enable extender's hold and rose with ``en`` at once, so
``en`` low for the hold plus a nanosecond left ``run`` low for about a
nanosecond. The core's MOFF pulled ``gn`` down at once, but the bias block's
one-shot had no time to re-arm, no wake pulse followed, and ``gn`` crept back
through ``rbn``. A first version of the ``rearm`` bench (scratch deck at commit
61580f2, the squarer, detector, comparator and ready logic as loads) at ss_cold
left the core at 31% of its reference current 160 ns after ``en`` rose for ``run``
low 0.87 ns, and at 4.6% for 1.3 ns, and settled in 78 ns for 2.4 ns. The
bias block, the start-up latch and ``gn`` reach their power-down state 4.8 ns
after ``run`` falls at ss_cold and 5.8 ns at ss_hot. The enable extender now
latches ``run`` low behind a rest timer whose PMOS current follows the same
transistors, 8.9 ns at ss_cold and 1.6 to 2.0 times the re-arm time at the five
corners and six crossings. The ``rearm`` bench gives 95.1 ns at ss_cold, against
100 ns (commit a211148).

The ``rearm`` deck with the squarer, detector and comparator stopped at tt with
"timestep too small" at node ``xen_buf.net1`` when ``run`` rose after the first
case, at a 0.25 ns step. It runs at 0.2 ns.

Supply detector above the supply at ss with bcs passives
--------------------------------------------------------

The first supply detector set its current with a rhigh string and gave 1.03 V at
ss_cold but 1.14 V at ss_bcs_cold, where ``run`` would never rise at 1.08 V
(``trip`` deck ramped to 1.3 V, scratch runs before commit a211148). rhigh's
corners span 1020 to 1700 ohm/sq in the kit, not the 10% of rppd, and the trip
point moves with the string's current. With an rppd string the same two
crossings give 0.994 and 1.025 V.

Supply detector leakage at power-down
-------------------------------------

With ``en`` low the cell alone leaked 246 nA at ff_hot against 69 nA for the
extender without a detector (scratch transient of the cell, before commit
a211148). 62 nA of it was gate current of the 3 by 4 um sense device MNS, whose
gate sits at ``vdd`` while the detector is off, and most of the rest was the
off-state drain leakage of 1 um NMOS switches, about 50 nA each at 1.32 V and
125 C. MNS is now 1.3 by 1.3 um, a PMOS lifts the string's top to ``vdd`` so
that the mirror is off, and the switches and inverters that sit off are 0.3 to
0.5 um wide. The cell leaked 118 nA, and ``powerdown`` at ff_hot gave 2.861 uA
against 2.81 uA (commit a211148). A later 0.3 by 18 um release-delay device
whose gate sits at ``vdd`` while ``en`` is low added 27 nA of gate current, and
is now 0.15 by 9 um; the cell then leaks 133 nA (commit d7fb0d7).

Core current after a power-up with en tied high
-----------------------------------------------

The ``powerup`` bench (commit a211148) ramps the supply over 1 us with ``en``
tied high. At ss_cold the detector releases ``run`` at 1.055 V and the core
settles 63.8 ns after the ramp. At ff_hot it releases at 0.693 V and the core
ends 43% high 150 ns after the ramp, so the project row ``powerup_settle`` is
missed there. The wake pulse sets ``gn`` to ``vbn`` and ``xin`` to ``xout`` at the
supply of the moment; as the supply rises further, ``xout`` rises, ``co`` carries
``xin`` and ``ccn`` carries ``gn`` up, and both return only through ``rbn`` and
``rbp``. Scratch copies of the deck with ``run`` released by an ideal source
(commit 61580f2) needed a release above about 1.26 V at ff_hot and above 1.0 V at
ss_cold, and the trip point must stay below 1.08 V at every corner, so no fixed
trip point, with or without a fixed delay, meets the row at both corners. On a
10 us ramp the core ends 10.6% high at ss_cold and 6.1% at ff_hot (``make
powerup_records`` at commit 5cb3511). No fix has been made in the enable
extender. The wake-up of 100 ns holds for an ``en`` that rises once the supply
has reached its final value; a core or bias block that follows a supply still
rising after the wake pulse would remove the limit.

Run held off after a start from zero
------------------------------------

The first supply detector counted its release delay up from a discharged
capacitor. The transient benches that start from zero (``tran ... uic``, the
``clock`` bench among them) then held ``run`` low for the delay after ``en``
rose: ``run`` rose at 36.4 ns at ss_hot against 0.19 ns with the earlier
extender (scratch runs of the cell alone, commit a211148), and the ``clock``
bench's frequency window ends only 29 ns before its disable at ss_hot. The delay
now counts down from a charged node, which a zero state reads as released, and a
clamp holds ``low_supply`` low while ``en`` is low. ``run`` then rises one least
low time after the start at the latest, 10.5 ns at ss_hot (commit 36cf3d4). The
``clock`` bench at ss_hot on that circuit ends its frequency window 16.3 ns before
the disable and meets its rows (155.528 MHz, -18.0 ppm, 2.300 mA, last pulse
3.134 ns, ``signoff sim`` at commit 2c9c78d).

Run raised during a power-up with en low
----------------------------------------

The hold capacitor CD returned to ``vss``, so at power-up ``slow`` started at
zero and ``held`` read high until RD had charged it. On a 1 us ramp with ``en``
low the earlier extender raised ``run`` to 0.58 V at tt and 0.72 V at ss_cold for
a moment (scratch runs of the cell alone). The first supply detector with a
count-down delay no longer masked it, and ``run`` pulsed before ``en`` rose. CD
now returns to ``vdd``, ``slow`` starts at the supply, and ``run`` stays below
40 mV through the same ramp from 0.24 V of supply on (commit 36cf3d4).

Powerup and rearm decks stopped on the wire loads
-------------------------------------------------

The estimated wire loads gained an ``amp_held`` port with the amplitude hold
(commit a375d45), but the ``powerup`` and ``rearm`` decks, which instantiate them
directly, kept the old port list. Both stopped with "Too few parameters for
subcircuit type celxo_wires" (``signoff sim`` of ``powerup`` at ff_hot on commit
a7564d5), so neither gave a figure. Both now wire ``amp_held``. At commit
48d0963, with the circuits of 36cf3d4, ``powerup`` gives 62.7 ns at ss_cold and
+42.3%, never, at ff_hot, and ``rearm`` gives 95.7 ns at ss_cold.

Power-up wake past the end of the ramp
--------------------------------------

A power-up wake was tried in the enable extender to meet ``powerup_settle`` at
ff_hot (Core current after a power-up with en tied high). A capacitor was charged
from ``vdd`` while ``supply_good`` was low and decayed through a resistor after the
release, and a skewed inverter with its threshold near the NMOS threshold voltage
held a power-up wake while the node stayed above it. An NMOS driven from ``en_b``
emptied the node, so a start from zero or a power-up with ``en`` low read as
inactive. A NOR and an inverter in the extender ORed it with the bias block's
wake pulse onto the core's ``wake`` input, through new ports ``wake_bias`` and
``wake``. The ``powerup`` deck held ``en`` high past the end of the power-up wake
and counted its end in the 5% band. Figures come from ``signoff sim`` with the
extracted core and bias and the extender as a schematic.

The first try (commit 5ed5872) used 2 pF and 1 Mohm of rhigh. The core sat at its
bias point through the rest of the ramp, but the timer spread too far. At ff_hot
the node reached only 0.42 V by the release at 0.653 V, and the wake ended 0.60 us
after the release, 96 ns after the ramp, which met the row at 95.9 ns only by
chance. At ss_cold the wake was still on 2.52 us after the release, when the
deck's disable cleared it, and the core current during the wake lay 2.0% below
the reference. The end of a wake drew a step of +24% at ff_hot and +36% at
ss_cold, for under a nanosecond, from the core's supply, and a normal wake pulse
does the same. The core's own inverter switches ``wake_b``, the gates of MWXP and
MWP, in a fraction of a nanosecond, and the charge of that node and of the
opening switches comes from the core's rail.

The second try (commit 289c224) took the resistor from rppd (850 um, about
440 kohm) with 2.5 pF, charged the node through a 3 um PMOS, and let ``wake``
fall in about 20 ns through a weak NMOS. At ss_cold the wake lasted 1.42 us
after the release, the step at its end stayed within -3.1% and +0.7%, and the
row gave 36.9 ns (56.9 CPU-seconds). At ff_hot the wake lasted 0.79 us, ended
292 ns after the ramp with a step of +5.3%, and the row was missed at 293.4 ns
(58.4 CPU-seconds). With a normal enable at ff_hot, a fall of ``wake`` in 5, 10,
20 and 41 ns left steps of 5.6%, 5.1%, 5.0% and 5.6% (scratch deck at full
supply on the netlist of commit 5ed5872). A slower input holds the core's
inverter longer near its threshold, so its crossbar current grows as the charge
spreads. On the 10 us ramp at ff_hot (``make powerup_slow.ff_hot``) the wake ended
4.4 us before the ramp did, and the core current was 9.4% high at the end of the
ramp and within 5% 230 ns later (165 CPU-seconds).

The wake must last past the end of the ramp at every corner, and its end must
then fall within 100 ns of it at ff_hot, while the release comes 0.50 us into the
ramp at ff_hot and 0.98 us at ss_cold. No timer of fixed length does both, and
the step at the opening cannot be held below 5% at ff_hot from outside the core.
The power-up wake was withdrawn, the extender and its benches are as they were
(commit 249d838), and the row stays missed at ff_hot. Meeting it this way needs a
core whose wake switches open with a smaller step on its rail.

The slow fall of ``wake`` also moved the rows that end with a normal wake pulse,
because the step at the end of the pulse sets their figures at the slow corners.
On commit 289c224 ``wakeup`` gave 58.8 ns at ss_cold (89.5 ns at commit 36cf3d4)
and 63.6 ns at ff_hot, and ``rearm`` gave 64.1 ns at ss_cold (95.7 ns at commit
48d0963) and 45.9 ns at ss_hot (93.2 ns at commit 36cf3d4). A power-up wake on
those enables would have moved the figures past a microsecond.

Operating point lost at ss_cold with the clock bench's settling paths
---------------------------------------------------------------------

The first clean-clone run after the settling paths and the new enable extender
were merged (commit 17a06ff) voided ``clock`` at ss_cold: the ``op`` before the
ac analysis ended with every node at nan after gmin and source stepping, and
ngspice reported an error. The same deck without the settling paths converged,
but only after dynamic gmin stepping, so the paths' extra nodes only tipped a
marginal operating point. A ``.nodeset`` of ``gn`` at 0.35 V, near its bias,
gives Newton its start, and the operating point then converges at once at all
five corners (scratch copies of the CI run's decks, op and ac only). The same run
voided every ``duty`` sample, because that bench loads ``clk_raw`` with the
logic's pins and its instance of the reduced logic load lacked the ``amp_held``
port that the amplitude hold added. It now ties ``amp_held`` high, as it ties
``run``.
