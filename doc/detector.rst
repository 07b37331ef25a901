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
``hold`` lies one resistor drop (about 80 mV at tt) below ``ref``. ``hold``
crosses ``ref`` when the amplitude at ``xin`` reaches about 0.18 V. R2 is rhigh,
whose negative temperature coefficient follows the fall of the detector's gain
with temperature. R2 and C1 also set the high-pass corner of the coupling near
20 MHz.

The current through R2 is a tenth of ``ibias``, which the bias block takes from
its reference and which runs from 6.0 uA at ss_cold to 15.1 uA at ff_hot (bias
block notes, Design). The drop across R2, and with it the threshold, therefore
rises from ss_cold to ff_hot, where the cold, wcs rhigh no longer makes up for
the smaller current. R2 is 29 um long, which places the lowest threshold of the
mismatch samples at ss_cold and the highest at ff_hot about equally far inside
the 100 to 250 mV of the project row.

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
hysteresis. On a slow ramp the ripple on ``hold`` gives a release about 3 mV
below the threshold.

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
``ibias``    input     bias block's ``ibias_pk``, 10 uA at tt, while ``en`` is high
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
``ibias``    input     bias block's ``ibias_cmp``, 10 uA at tt, while ``en`` is high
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

The testbenches ``amp`` and ``threshold`` drive ``xin`` with a 155.52 MHz sine
around 0.6 V through 50 ohm into 8 pF, take ``en`` from a kit buffer and load
``amp_ok`` with a kit flip-flop. Both cells run on ``run`` from
``celxo_enable`` and take ``ibias_pk`` and ``ibias_cmp`` from ``celxo_bias``
extracted from its layout, wired as in the macro. The core loads only ``vbn``
and ``wake`` of the bias block, which carry no detector current, so it is left
out. An operating point of the whole macro next to a bias block that feeds the
detector alone gave the same ``ibias_pk``, ``ibias_cmp`` and ``ref`` to six
digits at all five corners (scratch run at the commit "Results and CI time of the
clean-clone run at the last code change", extracted core and bias).

In ``amp`` the amplitude rises from 100 to 300 mV at 50 mV/us and falls to 50 mV
at 100 mV/us. The amplitude at ``xin`` is read over the 20 ns before each edge of
``amp_ok``. ``stale_ok`` is 1 if ``amp_ok`` rises within 1.5 us after a 1 us
power-down during which the amplitude falls from 0.4 to 0.05 V. ``threshold``
enables the detector with 0.3 V at ``xin`` and reads the delay from ``en`` to
``amp_ok`` (``detect_ns``), drops to 80 mV until ``amp_ok`` has fallen and then
ramps the amplitude at 100 mV/us. It carries the row's mismatch samples, and the
model bench takes its threshold and delay at each corner. Both benches also load
``amp_ok`` with the amplitude hold and print its hold (enable and ready notes,
Amplitude hold).

The figures below come from ``threshold`` without mismatch at each corner
(scratch runs of the deck at the commit "Detector benches biased by the extracted
bias block; longer R2 centres the threshold; threshold mismatch at ss_cold and
ff_hot; shorter amp transient", schematic detector and enable extender,
extracted bias).

========= ==================== ==========================
Corner    Threshold (mV peak)  ``en`` to ``amp_ok`` (ns)
========= ==================== ==========================
tt        182.7                67.3
ss_cold   148.8                73.7
ss_hot    187.6                116.1
ff_cold   176.8                37.7
ff_hot    198.9                58.3
========= ==================== ==========================

With ten mismatch samples (``signoff sim signoff/celxo.toml threshold -j 1`` at
the same commit) the threshold spans 122.6 to 167.8 mV at ss_cold (standard
deviation 13.4 mV) and 178.9 to 221.1 mV at ff_hot (11.3 mV). The lowest sample
is 22.6 mV above the 100 mV limit and the highest 28.9 mV below the 250 mV limit.
``amp`` (at the commit "Amp bench ramps from 100 mV and checks the re-enable for
1.5 us, to pay for the bias block in its transient") gives the figures below on
the 50 mV/us rise and the 100 mV/us fall. It has not been run at ss_hot and
ff_cold since.

========= ==================== ================== ============
Corner    Threshold (mV peak)  Release (mV peak)  ``stale_ok``
========= ==================== ================== ============
tt        179.6                171.3              0
ss_cold   144.8                132.3              0
ff_hot    196.9                190.9              0
========= ==================== ================== ============

The crossings of the ranges and the loading table above have not been rerun with
the bias block and the 29 um R2.

With ``en`` low and the bias block off, both cells together draw 41 nA at
ff_hot in a 3 us transient, with ``xin`` at rest and with a 0.4 V sine still
present.
