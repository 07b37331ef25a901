Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases by hand and with small numeric models, and reported only faults
they could show. A second reading of the plan added C1 and C2. Three changes made
during the first design (a cascode on the core's NMOS, a PMOS-referenced bias loop
and the way the analog blocks stay on after a disable) were reviewed in the same way
by a reviewer who had no part in them, with schematic simulations of single blocks,
and gave D1 to D5. A review of the landed circuit, with scratch runs of its benches,
gave E1 to E7. A review of the macro as landed at commit 03463c9, with scratch runs
of its benches, among them one extraction of the core with resistance, gave F1 to
F10. A review of the macro as landed at commit 61580f2, which drove it with enable
sequences, a power-up and a loss of the clock that no bench gave it, and compared
the netlist forms of the drawn devices, gave G1 to G7. The table keeps each finding with the fix taken and the test or run that
covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a 2.0 pF crystal shunt capacitance no sizing gives both -75 ohm at the
       overtone at the fast cold corner and a positive real part up to 62 MHz at the
       slow hot corner, once the output conductance is counted.
     - binding rows
     - The macro is specified for crystals with C0 of 1.5 pF or less. Each row is
       sized at its own worst corner with the pin loads, the gate-drain coupling and
       the output conductance included.
     - ``ac`` at five corners
   * - R2
     - The mean core current rises well above its quiescent value while the core
       oscillates, because the NMOS gate follows the full swing, and the logic was
       left out of the supply budget.
     - binding row
     - The NMOS gate is driven through a capacitive divider (``ccn``, ``cgn``), so
       its swing stays under 0.1 V. The budget counts the running mean and the logic.
     - ``clock`` supply current at tt, and the running core current printed by
       ``running``
   * - R3
     - Once the overtone runs, the large-signal gm falls and the fundamental band can
       turn negative, although the small-signal sweep at rest is positive.
     - binding requirement
     - No amplitude control acts on the NMOS bias. A bench probes 40 to 62 MHz while
       the core is driven at the overtone amplitude where it presents -25 ohm.
     - ``running`` at five corners
   * - R4
     - The core's bias nodes settle through ``rbn`` and ``rbp`` in microseconds, far
       beyond the 100 ns wake-up limit, if only the bias block is timed.
     - binding row
     - The row times the core's supply current. A wake pulse from the bias block
       shorts ``rbn`` and ``rbp`` for about 40 ns.
     - ``wakeup`` at five corners
   * - R5
     - With ``en`` low the squarer could float or drive ``clk_raw`` high, leaving the
       clock gate's latch unknown or open during power-down.
     - logic reset
     - The squarer opens its first stage's ground leg and pulls its output high, so
       ``clk_raw`` parks low and the latch closes. ``ready`` falls with the
       synchronised ``amp_ok``.
     - RTL test with ``clk_raw`` unknown then parked; ``powerdown``
   * - R6
     - A preset crystal decays only about 2% in the 2.3 us clock transient, so a dead
       core would still produce a clock in the frequency window.
     - main function
     - The bench prints the frequency only when the motional current has grown. A
       planted fault ties the NMOS gate to ``vss``.
     - fault against ``clock_typical``
   * - R7
     - After a short disable the hold node keeps the last peak, so ``amp_ok`` can
       read high on re-enable while the crystal rings down.
     - ready meaning
     - The hold node is clamped to the reference while ``en`` is low.
     - ``amp`` (``stale_ok``) at five corners
   * - R8
     - The model's compression taken from a DC curve with ``xout`` held never reaches
       -25 ohm, because the real limiting is at ``xout``.
     - model row
     - The compression is to come from the DC surface along the ratio of ``xout`` to
       ``xin`` set by the network, checked against the sine-driven core.
     - pending with the model
   * - R9
     - Power-down leaves gates floating in the squarer's second stage and the
       comparator's output stage.
     - stretch row
     - Every stage has a defined level while ``en`` is low.
     - ``powerdown`` at ff_hot
   * - C1
     - ``en`` falling early in a high phase of ``clk_raw`` parks the squarer at once
       while the gate's latch is still open, so ``clk_out`` gives a runt of a few
       hundred picoseconds.
     - glitch-free gate
     - The analog blocks run on ``run``, which follows ``en`` up at once and down
       14 to 24 ns later (an RC in ``celxo_enable``), so the gate's latch closes in
       a low phase before the squarer parks and the last pulse completes.
     - ``clock`` disables 0.2 ns after a rising edge of ``clk_out`` and prints
       ``last_high_ns`` (project row); RTL test
   * - C2
     - The gm budget counted all of the NMOS gm, but the divider at ``gn`` passes
       only a fraction k of the swing, so the effective gm is gm_p + k gm_n.
     - binding rows
     - Every sizing equation uses gm_p + k gm_n with k set by the allowed rise of the
       mean current. The capacitors and ``rs`` were solved for that value.
     - ``ac`` and ``running`` at five corners; core design notes
   * - D1
     - The first fix for C1 held ``run`` high from the gate's latch. With ``en``
       enabled and no signal the squarer rests with ``clk_raw`` high, so a latch
       that powers up set keeps ``run`` and the whole macro on (1 to 3 mA) until a
       crystal starts, and for ever without one.
     - power-down, reset
     - ``run`` is made from ``en`` alone by the enable extender, with no state, and
       the latch stays inside the gate.
     - RTL test (no clock while the squarer rests high, disable in both phases);
       ``powerdown``; ``clock``
   * - D2
     - The cascode does not hold the mirror's drain at the diode's voltage (0.25 V
       against 0.46 V at ss_cold), so the mirror ratio still moves 9% from 1.08 to
       1.32 V. Its benefit is the output conductance (0.63 to 0.05 mA/V).
     - design note
     - The reason was corrected. The spread is kept, because every row holds at
       1.08 and 1.32 V and a replica that held the mirror ratio gained about
       1 ohm at the worst corner. A cascoded replica in the ``vbn`` branch is the
       fix if the supply spread must shrink.
     - closed without change; ``ac`` at five corners
   * - D3
     - The PMOS-referenced loop's current rises 15% from 1.08 to 1.32 V, because
       the degenerated and copy devices see other drain voltages than the
       reference. gm times R of ``mp`` spreads from 0.84 to 1.16.
     - design note
     - Kept, because the core's current and every row stay within their limits
       at both supply ends (``supply_current`` is set at typical). Cascodes in
       the loop are the fix if the spread must shrink.
     - closed without change; ``ac`` and ``running`` at five corners
   * - D4
     - The ``duty`` bench drove the squarer at 0.35 V, above the least steady
       amplitude of 0.30 V that ``running`` reports.
     - coverage
     - ``duty`` drove 0.30 V, and since E4 drives the core's own waveform.
     - ``duty`` at five corners with ten samples
   * - D5
     - Taking ``run`` from the latch kept synthesis from mapping the gate to the
       kit's clock-gate cell.
     - glitch-free gate
     - Gone with D1. The RTL instantiates ``sg13g2_lgcp_1`` in synthesis.
     - ``make flow``: the routed logic holds ``sg13g2_lgcp_1``, whose ``GATE``
       checks count in the rows ``flow_slack_slow`` and ``flow_slack_fast``
   * - E1
     - After a disable of 30 or 60 ns (``run`` low for only 6.5 or 36.5 ns) the
       wake one-shot's ``dly`` and ``bdly`` have not discharged through their rppd,
       so no wake pulse follows the re-enable and the core current settles through
       ``rbn`` in 2.39 and 2.43 us at ss_cold (1.58 us at tt after 60 ns). A 150 ns
       disable gives a 43.7 ns wake and settles in 195 ns at ss_cold.
     - binding row
     - NMOS switches on ``en_b`` (MNDLYRST, MNBDLYRST) empty ``cdly`` and ``cbst``
       while ``en`` is low, so every re-enable starts a full wake pulse.
     - ``wakeup`` re-enables after 30, 60 and 150 ns off and from power-down at
       five corners, ``settle_ns`` being the worst case
   * - E2
     - With the start-up kick removed the loop stays in its low state at ss_cold
       (``vbn`` 47 mV, core 0.033 mA against 0.86 mA), yet ``wakeup`` reported a
       bias current of 24.9 uA and a settling time of 70.8 ns. The bias figure was
       the current of every block but the core, which the self-biased squarer
       holds above 1 uA, and a dead core settles to its own near-zero current.
     - binding rows
     - The bias block has its own rail (``vdd_bias``) and ``wakeup`` meters it as
       ``bias_final_ua``. A case counts as settled only when the core draws 9 to
       19 times the bias rail current (11.6 to 15.0 at the five corners).
     - planted fault ``bias_no_kick`` against ``bias_startup``; ``wakeup`` at five
       corners
   * - E3
     - ``running`` did not reach the steady state it reported. The mean of ``xin``
       follows that of ``xout`` through ``rbp`` against the Miller-multiplied
       ``co`` (about 8 us at ss_cold), and the bench settled for 1.2 us and took
       one secant step. It ended at -22.1 ohm, not -25 ohm, with 2.59 mA of drive
       and 0.2985 V at ``xin``.
     - binding requirement, model input
     - Bench paths in parallel with ``rbp`` and ``rbn`` settle both means and fade
       out before a window of 48 whole cycles on the macro alone. Secant steps on
       the drive stop within 0.5 ohm of -25 ohm. The bench prints the amplitude
       at ``xin`` and its 2nd and 3rd harmonics with their phases. With the
       drawn core the least amplitude is 0.287 V at ff_cold, not 0.30 V.
     - ``running`` at five corners (-25.06 to -25.43 ohm); a scratch run at
       ss_cold held for 1.4 us after the fade moved 0.37 ohm
   * - E4
     - ``duty`` drove a pure sine and loaded ``clk_raw`` with a clock gate and
       6 fF. At ss_hot the real ``xin`` gave 47.72% against 48.85% for the sine,
       and the logic's ten flip-flop clock pins (31 fF) gave 46.17% for the
       mismatch sample that set the worst figure.
     - binding row
     - ``duty`` drives the ``xin`` waveform that ``running`` printed at ff_cold
       with the drawn core (0.287 V, 12.4% second and 4.2% third harmonic), the
       least amplitude and the lowest duty of the five corners' waveforms. ``clk_raw`` in ``duty`` and ``clock`` drives every
       pin of the synthesised logic as kit cells: ten flip-flop clock inverters
       and the clock gate ``sg13g2_lgcp_1``, which also drives the output
       buffer in ``duty``.
     - ``duty`` at five corners with ten samples (worst 46.26% at ss_hot,
       sample 8, in the CI run)
   * - E5
     - ``clock`` reported 155.516 MHz at tt where the ac reactance across the pins
       (-284 ohm) predicts 155.535 MHz. The gear method at 20 ps lowers the
       frequency by (w h)^2 / 3, about 127 ppm.
     - main function
     - ``clock`` runs the trapezoidal rule at 12 ps, prints ``freq_ac_mhz`` from
       an ac analysis of its own circuit and ``freq_error_ppm`` against it, and
       reads the period at ``clk_raw`` while ``clk_out`` runs, because the
       bridge into ``d_cosim`` moves each ``clk_out`` edge by up to a step.
     - project row ``clock_frequency_integration`` (at most 50 ppm either way)
       at five corners (-16 to -45 ppm); the planted dead-core fault still
       fails ``clock_typical``
   * - E6
     - The NMOS supplied about 14% of the core's gm (k near 0.13 to 0.15 as
       measured, 0.175 as designed) through a cascoded mirror, so the core acted
       as a PMOS stage with a current-source load, and the slow corners were
       gm-limited at -81.7 ohm.
     - binding rows, margin
     - The divider is four units of ``ccn`` over two of ``cgn``, so k is 0.35 to
       0.41 and the effective gm rises 21% at tt and 20% at ss_hot at the same
       quiescent current. ``cin``, ``cout`` and ``rs`` were set again for the two
       corner conditions. The cascode stays: without it the mirror's drain on
       ``xout`` gives -59.7 ohm at ff_cold. On the schematic the worst Re Z at
       the overtone is -94.0 ohm (ff_cold) and the least at the fundamental
       +42 ohm at rest (ss_hot). The larger divider slowed the settling of
       ``gn`` and ``xin`` after the wake pulse at ss_cold, so the wake switches
       were made twice as wide.
     - ``ac`` at five corners and the crossings; ``running`` (mean core current);
       ``clock`` supply current at tt; ``wakeup`` at ss_cold
   * - E7
     - The squarer's M11 sank ``ibias_sq`` (6 to 15 uA) into a diode that biased
       nothing. ``powerdown`` left out the logic's leakage. The duty crossings
       were run at the old 0.35 V drive.
     - power, coverage
     - M11 and the squarer's ``ibias`` port are removed and the bias block's
       output for it is left open, so it carries no current. ``powerdown``
       carries 46 nA for the synthesised logic from the kit's hottest Liberty.
       The duty crossings were rerun with the ``running`` waveform.
     - ``duty`` at five corners; ``powerdown`` at ff_hot (2.74 uA, stretch row); the
       crossings table
   * - F1
     - The core's signal returns had never been simulated with their resistance.
       An extraction with resistance gave -19.1 ohm at 155.52 MHz at ss_cold
       against -86.5 ohm with capacitance alone, most of it in ``vss`` (39 to
       48 ohm from the bottom plates of ``cout`` and ``cin`` to the port) and
       ``xout`` (35 ohm to the top plates of ``cout``), through single-cut via
       stacks and thin metal3 and metal4 runs.
     - binding rows
     - The bottom plates of ``cout``, ``cin``, ``cgn`` and ``cc`` and the sources of
       ``mn`` share one metal5 sheet with metal4 straps and via arrays. ``xout`` is
       lifted through via arrays to a TopMetal1 strap into ``cout``, ``xin`` runs
       in metal4 and metal5 into ``co``, and both ends of ``rs`` have via arrays.
       Each path is 0.21 to 0.64 ohm by hand count (core notes, Signal returns and
       pin wiring).
     - ``core_ac`` with resistance extracted, outside CI: -85.4 against -86.2 ohm
       at ss_cold, 0.9 ohm lost. The fundamental loses about 12 ohm with
       resistance (design notes, Thin signal returns), which no CI row sees.
       The capacitance-only ``ac`` rows of ``core`` and ``celxo`` in CI
   * - F2
     - The detector benches fed an ideal 10 uA, while the bias block delivers 6.0
       to 15.2 uA on ``ibias_pk`` over the corners. With the real current the
       corner order of the threshold reverses and its mismatch spread at ss_cold
       comes within 14 mV of the 100 mV limit.
     - project rows
     - ``threshold`` and ``amp`` run the detector on ``run`` from ``celxo_enable``
       and on ``ibias_pk`` and ``ibias_cmp`` from the extracted ``celxo_bias``,
       wired as in the macro. R2 of the peak detector is lengthened from 22 to
       29 um to centre the threshold (detector notes). The model takes its
       threshold and its detector delay from the same deck. The mismatch samples
       run at ss_cold and ff_hot, where the threshold is lowest and highest.
     - ``threshold`` with ten samples at ss_cold and ff_hot; ``amp`` and ``model``
       at every corner
   * - F3
     - The supply current was read with the crystal preset at 2 mA, half of the
       steady motional current (4.1 to 4.25 mA at tt); at the steady amplitude it
       is 2.670 mA, not 2.56 mA.
     - binding row
     - The crystal is preset at its steady motional current for the supply
       (4.1 mA at 1.2 V) and the bench prints the motional current over the
       supply window. Frequency and supply are printed only while the envelope
       grows faster than -0.5 e-folds per tau. A dead core falls at about -1.1 or
       faster.
     - ``supply_current`` on ``clock`` at tt; the planted fault
       ``mn_gate_grounded`` against ``clock_typical`` (-1.89 per tau, no
       frequency printed)
   * - F4
     - ``loop`` passed a loop at zero current, ``model`` could report an amplitude
       error of zero by construction when its first sine-driven pass landed, and
       ``running`` printed its figures without a convergence flag.
     - coverage
     - ``loop`` reads the loop's reference current through a copy of MPREF and
       prints its gain only between 6 and 57 uA (half the lowest and twice the
       highest corner's current). ``steady.sp`` always makes a second pass, 1 ohm
       past -25 ohm, and the drive is interpolated between two transistor passes.
       ``running`` starts at the steady drive for its supply and temperature, takes
       at most four passes and prints nothing unless it lands within 0.5 ohm.
     - ``loop``, ``model`` and ``running`` at five corners; scratch runs with the
       window moved and with the model started on its answer
   * - F5
     - The reset test clocked ``clk_raw`` with ``en`` low, so a counter and
       ``ready`` cleared synchronously passed it with no unknown output, although
       ``ready`` is then unknown at power-up in the macro.
     - logic reset
     - The test starts the synthesised netlist from unknown inputs, takes ``run``
       low with ``clk_raw`` parked as the defined point, then runs a whole ready
       cycle and a disable as the macro drives them and checks both outputs at
       every change. Without a ready cycle it prints no figure.
     - ``logic_reset``; planted fault ``reset_synchronous`` against it
   * - F6
     - ``en`` cleared ``ready``, the clock gate's input, asynchronously, so a
       disable just before a rising edge of ``clk_raw`` could leave the gate's
       latch metastable, while the datasheet said a disable never cuts a pulse
       and the SDC said ``en`` changes only while ``clk_raw`` is parked.
     - main function
     - ``en`` enters the synchroniser's second stage and every register clears on
       ``run``, a new input of the logic, so ``ready`` and the gate's input change
       only just after rising edges. The last pulse ends within 1.5 periods of
       ``en`` falling, 4.6 ns before the earliest fall of ``run``. The SDC, the
       ready logic's notes and the datasheet state exactly that.
     - unit test (``en`` falling at 14 phases, two ``run`` holds, short disables);
       ``rtl`` (16 phases and 100, 10 and 1 ps before an edge);
       ``disable_last_pulse`` on ``clock``; the flow's checks on the gate cell
   * - F7
     - The long records, the start-up plot, the Re(Z) curves, the C0 edge and the
       crossings were made on earlier commits, and the start-up record said that
       the circuit had not changed since.
     - records
     - Each record, curve and crossing table names its commit and, read from the
       diff, what has changed in the circuit since, so stale figures are marked.
       They are to be run again on the assembled macro.
     - the records, curves, crossings and datasheet as written; nothing was rerun
   * - F8
     - The flow replaced the platform's track grid and routing-layer adjustment
       with no written reason, and the detailed router carried a violation to its
       20th iteration.
     - logic flow
     - The platform's settings are used. The smaller logic needed 22% utilisation
       to pass the platform's power grid (design notes, Power grid too narrow for
       the smaller logic).
     - ``make flow``: no violation from the third iteration; ``flow_*`` rows
   * - F9
     - The model's wake-up, run hold, detector delay and squarer threshold were
       typed in, and the crystal's values were typed into four files.
     - model rows
     - ``scripts/crystal.py`` reads ``benches/crystal.spice`` for the model bench,
       the start-up record and the logic's testbench, and the model stops unless
       the crystal is given. The model bench takes the wake-up and the run hold
       from ``enable.sp`` and the detector delay from ``threshold.sp`` at each
       corner. The squarer's 50 mV names its source, the squarer notes.
     - ``model`` at five corners; ``tests/test_crystal.py``; ``rtl``
   * - F10
     - Comments in the core schematic contradicted the simulation (the cascode's
       reason, k, the rise of the mean current, ``rbn`` and ``rbp``). The core
       bench took ``iref`` from the schematic bias. Two empty decks sat at the
       root, the notes called a closed item pending, D5 said the flow was pending,
       the model notes quoted the bias block's wake-up as the macro's, and the
       README named no command to build.
     - documentation
     - The comments give k of 0.35 to 0.41, a 29% rise of the mean current (1.63
       to 2.11 mA), 163 kohm and the cascode's reason as D2 has it. The core
       bench feeds its ``vbn`` diode the current of the extracted bias block at
       each corner (30.4 uA at ss_cold), read at the macro's operating point. The
       empty decks are removed, the notes and D5 corrected, the model notes quote
       the macro's 86.9 ns, and the README opens its build section with ``make``
       and ``make check``.
     - review of the files; ``ac`` of ``core``
   * - G1
     - With ``en`` low for the enable extender's hold plus 0.5 ns, ``run`` fell for
       only 0.6 to 0.8 ns. The core's MOFF discharged ``gn``, but the bias block's
       one-shot had no time to re-arm, so no wake pulse followed and ``gn`` crept
       back through ``rbn``: the core current was 74% low 100 ns after ``en`` rose
       at tt and 59% low at 375 ns at ss_cold. Every ``wakeup`` case left ``run``
       low for 6 ns or more.
     - binding row
     - A rest timer in the enable extender keeps ``run`` low, once it has fallen,
       for a least low time of 3.8 to 10.9 ns over the corners, 1.6 to 2.0 times
       the time that the one-shot, the start-up latch and ``gn`` take to reach
       their power-down state (five corners and six crossings). A shorter disable
       now lengthens the enable time by the difference.
     - ``rearm_settle`` on ``rearm`` (``en`` low for the measured hold plus 0.5,
       1 and 2 ns, five corners); planted fault ``rest_timer_short`` against it;
       ``bias_wakeup``
   * - G2
     - ``run`` had no power-on term. With ``en`` high from the start and
       ``clk_raw`` parked, ``ready`` and ``clk_out`` stayed unknown in Icarus
       until two edges came, and a 1 us supply ramp at ss_cold fired the wake
       pulse at 0.76 V and left the core current 8.5% low 2 us after the supply
       arrived.
     - logic reset, main function
     - A supply detector in the enable extender holds ``run`` low until the
       supply passes 0.57 V (ff_hot) to 0.99 V (ss_cold), with 23 to 63 mV of
       hysteresis, and then for a release delay of about 50 ns, so the ready
       logic is cleared through the ramp and the wake pulse starts from a bias
       loop that can start. With ``en`` low it is off and draws only leakage.
     - ``supply_trip_cold`` and ``supply_trip_hot`` (ten samples each);
       ``powerup_settle`` on ``powerup`` at ss_cold and ff_hot; the reset test's
       power-up with ``en`` high, on the netlist and the RTL; ``make
       powerup_records``
   * - G3
     - The ready logic cleared only on edges of ``clk_raw`` or on ``run``. With
       ``clk_raw`` stopped (an open or shorted pin) and ``amp_ok`` falling 100 ns
       later, ``ready`` was still high 1 us afterwards.
     - main function
     - A new leaf cell, ``celxo_amplitude_hold``, gives ``amp_held``, which rises
       with ``amp_ok`` and falls once ``amp_ok`` has stayed low for 21.9 to
       42.2 ns over the corners with mismatch, more than the 14.3 ns in which a
       running clock takes ``ready`` low. Every register clears while ``run`` or
       ``amp_held`` is low, so a lost clock takes ``ready`` low and the clear never
       moves the gate's input while the clock runs.
     - ``amp_hold`` on ``amp``, ``amp_hold_mismatch`` on ``threshold``; the unit
       test's clock stops, high and low; the lost crystal in the testbench around
       the model
   * - G4
     - The top cell and ``wakeup`` wired the ready logic's ``run`` to
       ``xanalog.run`` and ``xdut.run``. With the instance renamed, a load on that
       name sat on a node of its own with no warning, and no layout could carry
       the connection.
     - macro assembly
     - ``run`` and ``amp_held`` are ports of ``celxo_analog``, and every bench
       that instantiates it wires them. Inner nets are reached only by the probes
       and settling paths of benches.
     - every bench of ``signoff/celxo.toml``
   * - G5
     - ``clock`` started from ``uic`` and read the supply while ``gn`` sat 10 mV
       below ``vbn`` and the mean of ``xout`` 33 mV above that of ``xin``.
     - binding row
     - The ``running`` bench's settling paths close both within tens of
       nanoseconds and fade out from 0.55 to 0.6 us, before ``ready`` rises. The
       bench prints what is left of both over the supply window.
     - ``supply_current`` on ``clock`` at tt; the dead-core guard on a scratch copy
   * - G6
     - The crossing tables predated the core's redraw and the detector's R2 while
       ``signoff/pending`` listed only two old misses, and the reason on
       ``amp_threshold_mismatch`` called ff_hot the highest threshold although
       ten samples at ff_wcs_cold reached 217.3 mV.
     - records
     - One open item stands for the stale crossing tables until ``make
       crossings`` runs on the final design, and the reason gives the crossing's
       figure as measured.
     - ``signoff/pending``; one run of ``threshold`` at ff_wcs_cold
   * - G7
     - ``clock`` called its disable the worst moment for the gate, the README gave
       the core's RC check a limit that no row holds and named the 40 to 62 MHz
       band for ``running``, which probes five frequencies up to 61.56 MHz, and
       ``flow/config.mk`` dropped the decap cells with no reason.
     - documentation
     - ``clock`` says what ``disable_last_pulse`` checks, the README calls the RC
       figure an aim and names the probes, and the flow gives its reason (the
       decaps leaked 444 nA in the hot view against 53 nA without).
     - review of the files; ``make flow``
