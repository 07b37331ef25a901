Amplitude detector
==================

The amplitude detector asserts ``amp_ok`` once the oscillation at ``xin`` is
large enough for the squarer to run cleanly. It is made of two cells:
``celxo_peak``, a peak detector with its own reference, and
``celxo_comparator``, which compares the two and drives the ready logic.

Design
------

In ``celxo_peak`` the sine at ``xin`` is coupled through C1 (0.1 pF) to the
gate of the NMOS follower M5, whose source charges the hold capacitor C2
(0.94 pF) on every positive peak. M7 bleeds 1 uA from ``hold``, so ``hold``
follows a falling amplitude at about 1 V/us and droops by about 6 mV per cycle.
The follower runs in weak inversion, where its exponential law makes the rise
of ``hold`` a smooth function of the amplitude.

The reference follower M6 is drawn as M5 and carries the same 1 uA through M8,
but its gate sits directly on the bias node ``ibias``. The gate of M5 is fed
from the same node through R2, and M11 pulls 1 uA through R2, so at rest
``hold`` lies one resistor drop (about 60 mV) below ``ref``. ``hold`` crosses
``ref`` when the amplitude at ``xin`` reaches about 0.15 V. R2 is rhigh, whose
negative temperature coefficient follows the fall of the detector's gain with
temperature. R2 and C1 also set the high-pass corner of the coupling near
25 MHz.

The bias node is ``ibias`` itself: 10 uA through R1 (rppd, about 26 kohm) and
the diode M3 (ten units of M7) lift the follower gates by 0.26 V above the sink
gate, so the sinks keep their headroom at 1.08 V. C3 (0.49 pF) keeps the
signal that leaks through R2 off the reference gate, which would otherwise
rectify it and move ``ref``.

``celxo_comparator`` is a five-transistor comparator with a PMOS input pair
(M9, M10, each in its own well) because ``hold`` and ``ref`` sit between 0.2
and 0.45 V. Its 10 uA tail M7 is mirrored from ``ibias`` through M3, M4 and
the PMOS diode M6. The high level of ``out`` is bounded by the tail node, so
the next stage is a NAND with ``en`` whose NMOS side is strong and whose PMOS
pull-up M14 is weak, which puts its trip point below that level at every
corner. The inverter M16, M17 drives ``amp_ok``. The comparator has no
hysteresis. The ripple on ``hold`` gives a release about 3 mV below the
threshold.

Power-down
----------

While ``en`` is low, the bias block sources no current and both cells force
every node to a rail:

* M4 grounds the mirror gate, so ``ibias``, the follower gates and every sink
  are at ``vss``.
* M12 opens the supply of both followers, which also stops a still ringing
  ``xin`` from driving current through M5.
* M9 clamps ``hold`` to ``ref`` and M10 grounds ``ref``. After a quick
  re-enable ``hold`` therefore starts from ``vss`` and never reads the last
  peak. On enable, ``ref`` settles before the larger ``hold``, so ``hold``
  approaches from below and ``amp_ok`` stays low until the amplitude is
  really above threshold.
* In the comparator M8 parks the PMOS mirror at ``vdd``, M18 stacks the NMOS
  mirror output off, M13 grounds ``out`` and the NAND holds ``amp_ok`` low.

The NMOS devices that stay off with the full supply across them use the
minimum length, where this kit's reverse short-channel effect gives the least
leakage, or are stacked.

Ports
-----

``celxo_peak``

============ ========= =====================================================
Port         Direction Use
============ ========= =====================================================
``vdd``      inout     supply, 1.08 to 1.32 V
``vss``      inout     ground
``en``       input     enable, low for power-down
``xin``      input     crystal input pin, through C1
``ibias``    input     10 uA sourced by the bias block while ``en`` is high
``hold``     output    peak-detector output, to ``inp`` of the comparator
``ref``      output    reference, to ``inn`` of the comparator
============ ========= =====================================================

``celxo_comparator``

============ ========= =====================================================
Port         Direction Use
============ ========= =====================================================
``vdd``      inout     supply
``vss``      inout     ground
``en``       input     enable, low for power-down
``inp``      input     ``hold``
``inn``      input     ``ref``
``ibias``    input     10 uA sourced by the bias block while ``en`` is high
``amp_ok``   output    high while the amplitude at ``xin`` is above threshold
============ ========= =====================================================

Loading
-------

C1 has its bottom plate on ``xin``, so the plate parasitic, which
``cap_cmim`` does not model, loads the driven pin and not the follower gate.
It must be added to the wire-load estimate of ``xin`` (about 2 fF for the
8 um by 8 um plate). An AC analysis at 155.52 MHz with the cell biased and
enabled gives the load below, on the schematic without wire loads.

========== ================== ================================
Corner     Capacitance (fF)   Parallel resistance (kohm)
========== ================== ================================
tt         14.6               96
ss_cold    14.0               134
ff_hot     17.5               63
========== ================== ================================

Results
-------

The testbench ``amp`` drives ``xin`` with a 155.52 MHz sine around 0.6 V
through 50 ohm into 8 pF, takes ``en`` from a kit buffer and ``ibias`` from a
PMOS mirror that stands for the bias block, and loads ``amp_ok`` with a kit
flip-flop. The amplitude ramps from 0 to 0.4 V peak in 20 us and back down to
0.05 V in 12 us. The amplitude at ``xin`` is read over the 20 ns before each
edge of ``amp_ok``. ``stale_ok`` is 1 if ``amp_ok`` rises within 3 us after a
1 us power-down during which the amplitude falls from 0.4 to 0.05 V.

The figures below come from the testbench ``amp`` on the schematic, without
wire loads, with the kit models at each corner (seed 1, no mismatch).

========= ==================== ================== ============
Corner    Threshold (mV peak)  Release (mV peak)  ``stale_ok``
========= ==================== ================== ============
tt        149                  147                0
ss_cold   175                  172                0
ss_hot    158                  154                0
ff_cold   133                  130                0
ff_hot    125                  122                0
========= ==================== ================== ============

The same testbench was run at the crossings of the ranges. The threshold
follows the rhigh corner of R2 more than the transistor corner, because the
testbench feeds an exact 10 uA.

============================== ==================== ================== ============
Crossing                       Threshold (mV peak)  Release (mV peak)  ``stale_ok``
============================== ==================== ================== ============
ff, 125 C, 1.08 V, bcs         120                  118                0
ss, -40 C, 1.08 V, bcs         126                  124                0
ff, -40 C, 1.32 V, wcs         182                  179                0
ff, 125 C, 1.32 V, wcs         164                  161                0
============================== ==================== ================== ============

A few transistor mismatch samples (kit mismatch models, seeds 11 to 13) gave
123 to 136 mV at ff_hot and 176 to 185 mV at ss_cold, which suggests a
standard deviation near 10 mV. The release lies 2 to 4 mV below the
threshold at every corner, so ``amp_ok`` follows the envelope within about
0.1 us on a 29 mV/us ramp.

With ``en`` low and the bias block off, both cells together draw 41 nA at
ff_hot in a 3 us transient, with ``xin`` at rest and with a 0.4 V sine still
present.
