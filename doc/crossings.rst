Crossings
=========

The five sign-off corners pair slow devices with low supply and wcs passives,
and fast devices with high supply and bcs passives. The crossings pair them the
other way, and add the skewed processes sf and fs at both ends of supply and
temperature. Each block's shortest bench is run once at these crossings by ``make
crossings`` (``benches/crossings.toml``, outside CI), which runs ``signoff sim
benches/crossings.toml BENCH --corner CROSSING`` for each run in turn. The drawn
core and bias are simulated as extracted, the core with its fingers merged, and
the other blocks as schematics with estimated wire loads. ``signoff sim`` also
runs the ten mismatch samples of the ``ac`` bench at each crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors, capacitors
   * - sf_cold_low, sf_hot_low
     - sf
     - 1.08 V
     - -40 C, 125 C
     - typical
   * - sf_cold_high, sf_hot_high
     - sf
     - 1.32 V
     - -40 C, 125 C
     - typical
   * - fs_cold_low, fs_hot_low
     - fs
     - 1.08 V
     - -40 C, 125 C
     - typical
   * - fs_cold_high, fs_hot_high
     - fs
     - 1.32 V
     - -40 C, 125 C
     - typical
   * - ff_cold_low, ff_hot_low
     - ff
     - 1.08 V
     - -40 C, 125 C
     - bcs
   * - ss_bcs_cold, ss_bcs_hot
     - ss
     - 1.08 V
     - -40 C, 125 C
     - bcs
   * - ff_wcs_cold, ff_wcs_hot
     - ff
     - 1.32 V
     - -40 C, 125 C
     - wcs
   * - ss_cold_high, ss_hot_high
     - ss
     - 1.32 V
     - -40 C, 125 C
     - wcs

Results of make crossings
-------------------------

The figures below come from one run of ``make crossings`` at commit 4c16c7d on
2026-12-21, with the drawn core and bias extracted. It took 52 minutes of wall
time and wrote its logs to ``build/crossings``. It misses two rows, the
fifth-overtone row at 13 of the 16 crossings and the bias wake-up at ss_bcs_cold,
so the target listed 14 failed runs and exited with an error. The design was not
changed for either.

Every table of this section is stale. The diff of the
schematics, layouts, cells and logic from 4c16c7d to the commit "Results and CI
time of the clean-clone run at the last code change" (03463c9) shows that the
bias block has lost its unused squarer output (the PMOS MPSQ and the port
``ibias_sq``) in its schematic and its layout, which enters the ``ac``, ``loop``,
``wakeup`` and ``reenable`` runs. ``reenable`` also runs the ready logic, whose
load on ``clk_raw`` has become the kit's clock gate ``sg13g2_lgcp_1`` since, and
whose gate takes ``en`` through the synchroniser and clears on ``run`` since
commit d9505db. The core's wiring was redrawn afterwards with wide signal returns (commit "Core: metal5 over the xin bus into the foot of co"), which moved its Re(Z) at 155.52 MHz by under 0.5 ohm and its least Re(Z) from 40 to 62 MHz by about -3 ohm at ss_hot (Oscillator core, Signal returns and pin wiring), and R2 of the peak detector went from 22 to 29 um, which moves the detector's threshold. The ``amp`` runs of that commit fed the detector an ideal
10 uA, and the bench now takes its bias from the extracted bias block, so the
``amp`` table is stale as well. The crossings are to be run again on the
assembled macro.

.. list-table:: ``ac``: Re Z across the crystal pins, nominal and worst of ten mismatch samples
   :header-rows: 1

   * - Crossing
     - core current (mA)
     - 155.52 MHz (ohm)
     - least, 40 to 62 MHz (ohm)
     - 259.2 MHz (ohm)
   * - sf_cold_low
     - 1.11
     - -107.7 (-106.2)
     - 227.9 (210.3)
     - -50.02 (-53.2) (missed)
   * - sf_hot_low
     - 1.77
     - -104.1 (-103.2)
     - 199.6 (188.0)
     - -47.9 (-49.6)
   * - sf_cold_high
     - 1.52
     - -117.1 (-116.2)
     - 310.4 (296.3)
     - -59.6 (-62.5) (missed)
   * - sf_hot_high
     - 2.16
     - -111.7 (-110.9)
     - 256.1 (245.6)
     - -54.1 (-55.8) (missed)
   * - fs_cold_low
     - 1.18
     - -109.8 (-108.4)
     - 247.3 (230.0)
     - -52.1 (-55.3) (missed)
   * - fs_hot_low
     - 1.85
     - -105.9 (-105.0)
     - 212.9 (201.4)
     - -49.3 (-51.0)
   * - fs_cold_high
     - 1.60
     - -118.2 (-117.3)
     - 325.2 (311.5)
     - -61.3 (-64.2) (missed)
   * - fs_hot_high
     - 2.25
     - -113.1 (-112.4)
     - 266.8 (256.4)
     - -55.2 (-56.9) (missed)
   * - ff_cold_low
     - 1.50
     - -104.7 (-104.1)
     - 389.7 (378.7)
     - -60.5 (-63.2) (missed)
   * - ff_hot_low
     - 2.22
     - -102.2 (-101.7)
     - 354.0 (345.9)
     - -56.4 (-57.9) (missed)
   * - ss_bcs_cold
     - 1.08
     - -101.4 (-100.3)
     - 330.4 (315.7)
     - -51.6 (-54.8) (missed)
   * - ss_bcs_hot
     - 1.82
     - -99.5 (-98.7)
     - 310.0 (300.1)
     - -50.2 (-51.8) (missed)
   * - ff_wcs_cold
     - 1.61
     - -123.7 (-122.5)
     - 225.2 (209.3)
     - -59.1 (-62.1) (missed)
   * - ff_wcs_hot
     - 2.18
     - -114.6 (-113.8)
     - 153.0 (141.9)
     - -52.1 (-53.9) (missed)
   * - ss_cold_high
     - 1.23
     - -114.9 (-113.3)
     - 150.4 (131.7)
     - -51.2 (-54.3) (missed)
   * - ss_hot_high
     - 1.83
     - -107.9 (-106.9)
     - 97.2 (84.6)
     - -46.9 (-48.6)

Re Z at 155.52 MHz meets the -75 ohm row at every crossing and sample, by 23.7
ohm at worst (ss_bcs_hot, sample 8), where it misses the -100 ohm stretch row
by 0.5 ohm. The least Re Z from 40 to 62 MHz is lowest at ss_hot_high, +97.2 ohm
and +84.6 ohm in the worst sample. At 259.2 MHz the real part lies below the
fifth overtone's assumed -50 ohm at 13 crossings, and in the worst sample also
at fs_hot_low. It is lowest at fs_cold_high (-61.3 ohm, -64.2 ohm in the worst
sample). The fifth overtone is described in the design notes (Fifth
overtone not suppressed).

.. list-table:: ``loop``: peak of the bias loop gain (row: at most 0.9)
   :header-rows: 1

   * - Crossing
     - gain peak
     - Crossing
     - gain peak
   * - sf_cold_low
     - 0.5119
     - sf_hot_low
     - 0.4972
   * - sf_cold_high
     - 0.4981
     - sf_hot_high
     - 0.4896
   * - fs_cold_low
     - 0.5167
     - fs_hot_low
     - 0.5018
   * - fs_cold_high
     - 0.5018
     - fs_hot_high
     - 0.4937
   * - ff_cold_low
     - 0.5105
     - ff_hot_low
     - 0.4974
   * - ss_bcs_cold
     - 0.5268
     - ss_bcs_hot
     - 0.5147
   * - ff_wcs_cold
     - 0.4825
     - ff_wcs_hot
     - 0.4742
   * - ss_cold_high
     - 0.5034
     - ss_hot_high
     - 0.4933

.. list-table:: ``wakeup``: enable to core current within 5% (row: at most 100 ns)
   :header-rows: 1

   * - Crossing
     - settling, worst case (ns)
     - bias current (uA)
     - core current (mA)
   * - sf_cold_low
     - 72.8
     - 81.9
     - 1.12
   * - sf_hot_low
     - 73.5
     - 122.2
     - 1.77
   * - fs_cold_low
     - 63.7
     - 81.8
     - 1.18
   * - fs_hot_low
     - 63.3
     - 123.2
     - 1.86
   * - ss_bcs_cold
     - missed (see below)
     - 84.1
     - 1.11
   * - ff_hot_low
     - 55.5
     - 145.7
     - 2.24

At ss_bcs_cold every case enters the 5% band about 63 ns after ``en`` (62.9 ns
from power-down, 63.0, 63.0 and 63.0 ns after 30, 60 and 150 ns off). The bench
also requires that each case ends within 1% of the final current of its last
and longest case. Averaged over the 30 ns up to 200 ns after ``en``, the cases
from power-down and after 30 ns off end 1.36% below and 1.06% above it, so the
bench reports them as never settled (1e6 ns) and the row fails. The current is
still creeping after the wake pulse, as the bench's own comment describes for
ss_cold, but by more than 1% here. The settling times of this crossing were read
from a rerun of the same deck (``signoff sim`` into a scratch folder) with its
measurements printed.

.. list-table:: ``amp``: amplitude at ``xin`` where ``amp_ok`` rises (row: 100 to 250 mV)
   :header-rows: 1

   * - Crossing
     - threshold (mV)
     - release (mV)
     - stale ``amp_ok``
   * - sf_cold_low
     - 152.9
     - 150.1
     - 0
   * - sf_hot_high
     - 144.6
     - 141.5
     - 0
   * - fs_cold_low
     - 153.2
     - 150.8
     - 0
   * - fs_hot_high
     - 143.4
     - 140.3
     - 0

.. list-table:: ``reenable``: enable into a crystal still ringing after 60 us off
   :header-rows: 1

   * - Corner
     - envelope gain after the enable
     - ``amp_ok`` after ``en``
     - ``ready`` after ``en``
     - first ``clk_out`` pulse
     - clock
   * - tt
     - 1.0069
     - 98.0 ns
     - 932.5 ns
     - 3.19 ns high
     - 155.52 MHz
   * - ss_cold
     - 1.0102
     - 91.8 ns
     - 927.0 ns
     - 3.26 ns high
     - 155.51 MHz
   * - ff_hot
     - 0.9971
     - 99.0 ns
     - 932.0 ns
     - 3.11 ns high
     - 155.52 MHz

The ``reenable`` bench presets the crystal at the motional current left after
60 us of ringing from 3.5 mA (exp(-0.5) of it, 2.1 mA) and holds the macro off
for 300 ns before ``en`` rises, because a 60 us transient at the 20 ps step would
take hours. It runs at the sign-off corners tt, ss_cold and ff_hot and has no
row. The first gated pulse is whole at each corner, and ``ready`` waits for 128
good edges after ``amp_ok``, so the ringing crystal neither cuts a pulse nor
releases the clock early. The clock column carries the -120 ppm of the gear
method at the deck's 20 ps step. At ff_hot the envelope falls by 0.3% over the
1.1 us after the enable, so the preset lies above the amplitude that the core
holds there. The crystal then decays towards that amplitude with the clock
running. The steady motional current at ff_hot was not measured.

Earlier runs
------------

The runs below were made before ``make crossings`` existed, or with earlier
designs, on the schematics with scratch copies of the project's decks and the
kit's corner libraries, except where a row says otherwise. An earlier
``reenable`` run at tt and ss_cold, with the drawn core and bias and a crystal
without its fifth-overtone branch, gave the same figures to within 0.03 ns and
0.01 MHz. Its ff_hot run was not made.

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
