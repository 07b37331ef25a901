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
