Crossings
=========

Each block's shortest bench was run once outside CI at the crossings of the
specification's ranges, on the schematics, with scratch copies of the project's
decks and the kit's corner libraries. These runs are not part of CI and are not
repeated on every change.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Block, bench
     - Crossings run
     - Result
   * - core, ``ac``
     - sf and fs at -40 and 125 C at 1.08 and 1.32 V, ff at 1.08 V and -40 and
       125 C, ss with bcs passives, ff with wcs passives, ss at 1.32 V
     - first core: Re Z at 155.52 MHz from -81.7 to -104.2 ohm, least Re Z
       from 40 to 62 MHz at least +52 ohm. Core with the 4:2 divider (16
       crossings, scratch copies of the ``ac`` deck): -94.5 ohm (ss with bcs
       passives, 1.08 V, 125 C) to -117.6 ohm, least Re Z at the fundamental
       +102 ohm (ss at 1.32 V and 125 C)
   * - core, ``running``
     - ss_cold and ss_hot, the corners of least gm
     - least Re Z from 40 to 62 MHz +114 and +111 ohm
   * - bias, ``wakeup``
     - ss with wcs passives at 1.32 V and -40 C, ff with bcs passives at 1.08 V
       and 125 C, ff with wcs passives at 1.32 V and 125 C, ss with bcs passives
       at 1.08 V and -40 C
     - settles in 38 to 56 ns; the last crossing failed at 249 ns with a 1 pF
       delay capacitor and settles in 51 ns with 1.3 pF
   * - bias, ``loop``
     - sf and fs at both temperatures, ff with bcs passives at 1.08 V and 125 C,
       ss with bcs passives at 1.08 V and -40 C, ff and ss with wcs passives
     - loop gain peak 0.48 to 0.54 (first bias loop). PMOS-referenced loop,
       the 16 crossings of ``make crossings``: 0.474 (ff with wcs passives,
       1.32 V, 125 C) to 0.527 (ss with bcs passives, 1.08 V, -40 C)
   * - squarer, ``duty``
     - sf and fs at 1.08 V and -40 and 125 C, ff with bcs passives at 1.08 V and
       125 C, ss with bcs passives at 1.08 V and both temperatures, ff with wcs
       passives at 1.32 V and 125 C, no mismatch
     - 47.2% (ss with bcs passives, 125 C) to 49.1% (sf, -40 C), driven with the
       ``running`` waveform of ff_cold (0.282 V with its harmonics) and loaded
       with the ready logic's clock pins. The earlier 0.35 V sine gave 48.6 to
       50.5%.
   * - detector, ``amp``
     - ff at 125 C and 1.08 V with bcs passives, ss at -40 C and 1.08 V with bcs
       passives, ff at -40 C and 1.32 V with wcs passives, ff at 125 C and 1.32 V
       with wcs passives
     - threshold 120 to 182 mV, no stale ``amp_ok``. sf and fs at -40 C and
       1.08 V and at 125 C and 1.32 V (``make crossings``): 143.4 to 153.2 mV,
       no stale ``amp_ok``
   * - enable extender
     - the five corners, ss with bcs passives at 1.08 V and -40 C, ff with wcs
       passives at 1.32 V and 125 C
     - ``run`` falls 14.3 to 23.8 ns after ``en``

The re-enable into a ringing crystal is the ``reenable`` bench of ``make
crossings``. It presets the crystal at the motional current left after 60 us of
ringing from 3.5 mA (exp(-0.5) of it, 2.1 mA) and holds the macro off for 300 ns
before ``en`` rises, because a 60 us transient at the 20 ps step would take hours.
It was run with the drawn core and bias (``signoff sim benches/crossings.toml
reenable``) at tt and ss_cold:

.. list-table::
   :header-rows: 1

   * - Corner
     - envelope gain after the enable
     - ``amp_ok`` after ``en``
     - ``ready`` after ``en``
     - first ``clk_out`` pulse
     - clock
   * - tt
     - 1.0068
     - 98.0 ns
     - 932.5 ns
     - 3.19 ns high
     - 155.52 MHz
   * - ss_cold
     - 1.0102
     - 91.8 ns
     - 927.0 ns
     - 3.24 ns high
     - 155.50 MHz

The first gated pulse is whole and ``ready`` waits for 128 good edges after
``amp_ok``, so the ringing crystal neither cuts a pulse nor releases the clock
early. The clock column carries the -120 ppm of the gear method at the deck's
20 ps step. The ff_hot run of the target was not made.
