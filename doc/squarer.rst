Squarer
=======

Design
------

``celxo_squarer`` turns the sine at the crystal input pin into the CMOS clock
``clk_raw`` for the ready logic. ``xin`` is AC-coupled through C1 (about
0.3 pF) into the first inverter (M1, M2), whose input is biased at its own
trip point by the rhigh feedback resistor R1. A sine above about 50 mV is
therefore cut at its mean. Under a large input the DC loop through R1 holds the
input bias at the mean of the first-stage output, which pulls the first-stage
duty cycle toward 50% even where the trip point sits away from half supply.

The second inverter (M5, M6) drives a scaled copy of the output buffer. M7 and
M8 are one sixteenth of the ``sg13g2_buf_8`` output transistors, loaded by C2
(about 65 fF). The ``sg13g2_buf_8`` that drives 2 pF at ``clk_out`` rises more
slowly than it falls, by 0.7% of the period at ff_hot and 3.6% at the slow
corners, because its PMOS loses more drive at 1.08 V. The copy has the same
PMOS-limited rising edge at node ``d``, which delays the falling edge of
``clk_raw`` and lengthens its high phase by a skew that follows the buffer's
over corners. C2 and the width of M1 were set together to center the duty cycle
at ``clk_out``. M9 and M10 square the slow edges of node ``d`` and drive the
ready logic's clock pins.

The squarer takes no bias current. A current source in one leg of the first
stage would slow one edge only and cost duty cycle.

Power-down
----------

While ``en`` is low, M3 opens the ground leg of the first inverter and M4 pulls
its output ``b`` to ``vdd``. R1 then takes the input ``a`` to ``vdd`` as well,
``c`` is low, ``d`` is high and ``clk_raw`` is parked low, so the latch of the
clock gate clears. No gate is left floating.

Ports
-----

======== ========= ===========================================================
Port     Direction Use
======== ========= ===========================================================
vdd      inout     supply, 1.08 to 1.32 V
vss      inout     ground
en       input     enable from a standard cell, low for power-down
xin      input     crystal input pin, 0.3 to 0.6 V peak around 0.5 to 0.7 V
clk_raw  output    CMOS clock, low while ``en`` is low
======== ========= ===========================================================

Devices
-------

====== ============================ ==============================================
Device Size                         Reason
====== ============================ ==============================================
C1     cap_cmim 14 x 14 um          about 0.3 pF coupling, bottom plate on ``xin``
R1     rhigh 0.5 x 14 um            about 40 kOhm, bias settles in about 12 cycles
M1     pmos 12.5/0.3 um, 4 fingers  trip point, centers the duty cycle
M2     nmos 3/0.3 um, 2 fingers     sharp falling edge at ss_cold
M3     nmos 6 um, 4 fingers         enable switch, small series resistance
M4     pmos 0.5 um                  pull-up while disabled
M5, M6 pmos 1 um, nmos 0.5 um       light load on ``b``
M7, M8 pmos 0.56 um, nmos 0.37 um   one sixteenth of the buf_8 output stage
C2     cap_cmim 6.5 x 6.5 um        skew of the buffer copy
M9     pmos 2 um, 2 fingers         trip point near half supply
M10    nmos 1 um                    drives ``clk_raw``
====== ============================ ==============================================

All lengths not given are 0.13 um. Note that ``cap_cmim`` has no bottom-plate
parasitic in its model. The bottom plate of C1 adds to the ``xin`` pin, and that
of C2 to node ``d``, so both belong in the wire-load estimate until the layout
is extracted.

Figures
-------

Duty cycle and current come from the ``duty`` testbench on the schematic squarer,
with 10 mismatch samples a corner (row squarer_duty, 45 to 55%), in the
clean-clone CI run recorded in the README. ``xin`` is driven behind 50 Ohm and
8 pF with the waveform that the ``running`` bench printed at ff_cold with the
drawn core: 0.287 V with 12.4% of second harmonic at 36.1 degrees and 4.2% of
third at -110.3 degrees against the fundamental. It has the least amplitude of the
five corners' waveforms, and at ss_hot it gave 0.2% less duty than that of ff_hot
(46.26% against 46.49% for the worst sample).
``clk_raw`` drives the pins of the synthesised ready logic: the clock pins of
ten flip-flops (each an ``sg13g2_inv_1`` into an ``sg13g2_inv_2``, as inside
``sg13g2_dfrbpq_1``) and the clock gate ``sg13g2_lgcp_1``, whose output
drives the ``sg13g2_buf_8`` and 2 pF at ``clk_out``. Duty is taken at half supply over 10 cycles once the input bias
has settled. The current is that of the squarer and the ``sg13g2_buf_8``
together (budget 0.6 mA at tt).

========= ============== ==========
Corner    Duty (%)       Current
                         (mA)
========= ============== ==========
tt        47.7 to 49.0   0.45
ss_cold   47.2 to 50.7   0.37
ss_hot    46.3 to 49.0   0.38
ff_cold   47.8 to 48.6   0.54
ff_hot    46.8 to 48.0   0.57
========= ============== ==========

The crossings are listed in Crossings.

================================= ============= ==================================
Quantity                          Value         Run
================================= ============= ==================================
Load on ``xin`` at 155.52 MHz     0.14-0.22 pF  small-signal, enabled, tt, ss_cold,
                                  and 8.5 kOhm  ff_hot
                                  (tt)
Power-down current                0.29 uA       transient, ``en`` low, ff_hot,
                                                0.4 V sine still on ``xin``
================================= ============= ==================================

The load on ``xin`` is C1 in series with the first-stage input, and its real
part comes from R1 seen through the Miller gain of the first stage. Under the
full signal the first stage is driven out of its linear region, so the
small-signal figure is an upper bound on the loss.
