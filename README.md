# celxo

celxo is a 155.52 MHz third-overtone crystal oscillator macro for IHP SG13G2, built
from `sg13_lv` devices for a 1.08 to 1.32 V supply and -40 to 125 C. A complementary
inverter drives the crystal as a Pierce oscillator. A resistor `rs` in series with
`co` feeds the output back to the input and turns the real part of the impedance
across the pins positive at low frequency, so the crystal's fundamental near
52 MHz sees a positive resistance while its third overtone sees a negative one of
more than 75 ohm. A constant-gm beta-multiplier sets the core current through the
NMOS gate, a two-inverter squarer makes the CMOS clock, a peak detector and a
comparator assert amplitude-good, and synthesisable logic releases the clock
through a glitch-free gate after 128 good edges. Every analog block runs on `run`,
which follows `en` up at once and down about 15 ns later, so a disable never cuts
a clock pulse short. Once fallen, `run` stays low long enough for the bias block's
wake one-shot to re-arm, and a supply detector holds it low at power-up until the
supply is in range. An amplitude hold clears the ready logic when `amp_ok` has been
low for about 20 to 40 ns, so `ready` falls when the clock stops.

```
   en ──┬──────────────────────────────────────────────────┐
        v                                                  v
   ┌────────┐ run   ┌──────┐ ibias ┌─────────┐ clk_raw ┌─────────────┐
   │ enable ├──┬───>│ bias ├───┐   │ squarer ├────────>│ ready logic ├──> clk_out
   └────────┘  │    └┬──┬──┘   │   └────^────┘         │ celxo_ready ├──> ready
               │  vbn│  │wake  │        │              │             │
               │    ┌v──v─┐    │   ┌────┴─┐   ┌────┐   │             │
               └───>│core │    └──>│ peak ├──>│comp├──>│             │
                    └┬───┬┘        └──^───┘   └────┘   └─────────────┘
                 xin │   │ xout       │        amp_ok
                     ├───┼────────────┘
                   ┌─┴───┴─┐
                   │crystal│  off chip, C0 of 1.5 pF or less
                   └───────┘
```

## Results

Every figure below comes from one clean-clone run of `.ci/run` at the commit "Clock
bench reads the supply over the frequency window and disables at 1.18 us, 0.1 us
shorter" (4104460, 2026-12-21), which ran `signoff run` on `signoff/core.toml` and
`signoff/bias.toml` (both SIGNOFF PASS) and on `signoff/celxo.toml` (SIGNOFF OPEN:
26 of 27 items of its spec check met, all five planted faults caught, the one
failing row in `signoff/pending`). The macro's benches simulate the core and the
bias as extracted from their drawn layouts, capacitance only, with their fingers
merged into the drawn multi-finger devices, and the enable extender, squarer,
peak detector and comparator as schematics with estimated wire loads. Limits are
the specification's. The worst value is the one nearest its limit over the five
corners, and over the mismatch samples where the row has them (both ends where a
row has two limits). One row comes from another run: the least Re(Z) from 40 to
62 MHz at rest is from `signoff sim signoff/celxo.toml ac` at 349eaac, which
netlists the drawn core and bias with their fingers merged at `pre_layout=1`
(design notes, Netlist form of the drawn devices). The circuits have changed
since 4104460 and the tables have not been remade: since 349eaac every macro
bench takes that netlist form, where the run at 4104460 took `pre_layout=0`, the
ready logic clears on a new amplitude hold (a375d45), and the enable extender
gained a least low time for `run` and a supply detector (a211148, d7fb0d7,
36cf3d4). The whole CI run recorded below checks the same rows on the current
circuits. `doc/datasheet.rst` gives the same figures for a user of the macro.

| Row (specification) | Limit | Worst | Corner | Margin | Source |
|---|---|---|---|---|---|
| Re(Z) across the pins at 155.52 MHz | at most -75 ohm | -96.4 ohm | ss_hot | 21.4 ohm | capacitance-only extraction of the core and bias |
| the same, stretch | at most -100 ohm | -96.4 ohm | ss_hot | missed by 3.6 ohm (stretch) | capacitance-only extraction of the core and bias |
| least Re(Z) from 40 to 62 MHz, at rest | above 0 | +5.0 ohm | ss_hot | 5.0 ohm | capacitance-only extraction of the core and bias, fingers merged at `pre_layout=1`, `signoff sim` of `ac` at 349eaac |
| least Re(Z) from 40 to 62 MHz, overtone running | above 0 | +92.2 ohm | ss_hot | 92.2 ohm | capacitance-only extraction of the core and bias |
| enable to core current within 5%, `en` rising at full supply | at most 100 ns | 86.9 ns | ss_cold | 13.1 ns | capacitance-only extraction of the core and bias |
| bias current after enable from zero | at least 1 uA | 66.2 uA | ss_cold | 65.2 uA | capacitance-only extraction of the core and bias |
| bias loop gain peak | at most 0.9 | 0.518 | ss_cold | 0.382 | capacitance-only extraction of the core and bias |
| squarer duty into 2 pF, 10 mismatch samples a corner | 45 to 55% | 45.53% | ss_hot sample 8 | 0.53% | schematic squarer |
| gated clock frequency, typical | 155.47 to 155.63 MHz | 155.531 MHz | tt | 0.061 MHz | capacitance-only extraction of the core and bias |
| gated clock frequency, every corner | 155.39 to 155.71 MHz | 155.527 to 155.533 MHz | ss_hot, ff_cold | 0.137 MHz | capacitance-only extraction of the core and bias |
| supply current when enabled, steady amplitude | at most 3 mA | 2.67 mA | tt | 0.33 mA | capacitance-only extraction of the core and bias |
| supply current when disabled, stretch | at most 2 uA | 2.81 uA, the logic at its slow-view leakage | ff_hot | missed by 0.81 uA (stretch), and more with the logic's leakage at ff_hot | capacitance-only extraction of the core and bias |
| start-up from the noise amplitude to ready | at most 15 tau | 4.80 tau | ss_hot | 10.20 tau | model fitted on the capacitance-only extraction |
| model steady amplitude against the transistor core | at most 15% | 8.81% | ff_cold | 6.19% | model against the capacitance-only extraction |
| logic testbench around the model | 0 failures | 0 | Icarus | met | RTL and model, Icarus |
| logic reset test from power-up | 0 unknown outputs | 0 | Icarus | met | synthesised netlist, kit cell models, Icarus |
| flow violations | 0 | 0 | slow and fast views | met | routed logic, stock OpenROAD flow |
| flow slack, 5% derate, slow view | at least 0 ns | 0.345 ns | 1.08 V, 125 C | 0.345 ns | routed logic, stock OpenROAD flow |
| flow slack, 5% derate, fast view | at least 0 ns | 0.117 ns | 1.32 V, -40 C | 0.117 ns | routed logic, stock OpenROAD flow |

| Drawn block alone | Limit | Worst | Corner | Margin | Source |
|---|---|---|---|---|---|
| `celxo_core`: Re(Z) at 155.52 MHz, bias diode fed the extracted bias block's current | at most -75 ohm | -91.9 ohm | ss_hot | 16.9 ohm | capacitance-only extraction, one device a finger |
| `celxo_core`: the same with the wiring's resistance extracted, outside CI | at most 3 ohm lost against capacitance only | 0.9 ohm lost (-85.4 against -86.2 ohm) | ss_cold | 2.1 ohm | RC extraction, commit 8a97cfd, bias diode at the earlier bench current (core notes, Signal returns and pin wiring) |
| `celxo_bias`: enable to the `vbn` branch current within 5%, loaded as in the macro | at most 100 ns | 87.2 ns | ss_cold | 12.8 ns | capacitance-only extraction, one device a finger |

| Project row | Limit | Worst | Corner | Margin | Source |
|---|---|---|---|---|---|
| Re(Z) at 155.52 MHz, 10 mismatch samples a corner | at most -75 ohm | -93.8 ohm | ss_cold sample 6 | 18.8 ohm | capacitance-only extraction of the core and bias |
| Re(Z) at 259.2 MHz (fifth overtone, R5 of 50 ohm assumed) | at least -50 ohm | -68.0 ohm | ff_cold | missed by 18.0 ohm (open) | capacitance-only extraction of the core and bias |
| clock against the running core's reactance | within 50 ppm | -24.5 ppm | ss_hot | 25.5 ppm | capacitance-only extraction of the core and bias |
| last `clk_out` pulse when `en` falls 0.2 ns into a high phase | at least 2.89 ns | 3.077 ns | ff_hot | 0.187 ns | capacitance-only extraction of the core and bias |
| core current at rest, 10 mismatch samples at tt | at most 3 mA | 1.73 mA | tt sample 2 | 1.27 mA | capacitance-only extraction of the core |
| amplitude at `xin` where `amp_ok` rises | 100 to 250 mV | 144.8 / 196.9 mV | ss_cold / ff_hot | 44.8 mV | schematic detector, extracted bias |
| the same on a 100 mV/us ramp, 10 mismatch samples at ss_cold and ff_hot | 100 to 250 mV | 125.8 / 206.5 mV | ss_cold sample 3 / ff_hot sample 6 | 25.8 mV | schematic detector, extracted bias |
| `amp_ok` after a short disable below threshold | never | never | every corner | met | schematic detector, extracted bias |
| logic supply current at 155.52 MHz, the `clock` bench's allowance | at most 116 uA | 109.1 uA | fast view | 6.9 uA | routed logic, flow power report |
| logic leakage, the `powerdown` bench's allowance | at most 57 nA | 53.8 nA | slow view, 1.35 V, 125 C | 3.2 nA | routed logic, flow power report |

The clock rows come from the whole circuit (`clock`: the analog macro in
transistors, the ready logic in Verilator with the kit cells of its pins as the
load on `clk_raw`, `amp_ok`, `en` and `run`, the crystal preset at its steady
motional current for the supply). At tt the motional current over the supply
window was 4.09 mA, the envelope moved by -0.03 e-folds per tau (tau = 2 L1 / R3 =
119.7 us), `ready` rose after 0.91 us and the macro drew 2.67 mA with the logic's
116 uA. It draws 3.71 mA at ff_hot, where no limit applies. The clock runs 7 to
25 ppm below the frequency at which the overtone arm cancels the reactance that the
running core presents in the same run, mostly the error of the 15 ps trapezoidal
step (about 18 ppm). `running` drives the core to -25 ohm at each corner: the
steady amplitude at `xin` is least at ff_cold (0.290 V) and the running core
current at tt is 2.12 mA against 1.63 mA at rest. The `model` bench fits the
real-number model at each corner and runs it in Icarus: start-up takes 3.96 tau at
tt and 4.80 tau at ss_hot, and its steady amplitude lies 3.8 to 8.8% above the
transistor core's (`doc/model.rst`).

The capacitance-only extraction leaves out the wiring's resistance. One RC
extraction of the drawn core (outside CI) loses 0.9 ohm at 155.52 MHz but about
12 ohm of the least Re(Z) from 40 to 62 MHz, about 7 ohm of it in resistors above
1 kohm whose origin was not settled (design notes, Thin signal returns). That is
more than the fundamental's margin of 5.0 ohm at ss_hot, so the row of the least
Re(Z) from 40 to 62 MHz at rest is not shown to hold with the wiring's resistance.

The `powerdown` bench counts the ready logic as a 57 nA source, its leakage in the
kit's slow 1.35 V, 125 C Liberty view, because the kit has no fast view at 125 C.
At ff_hot the logic leaks more than that, so the macro's disabled current there
is higher than the 2.81 uA in the table.

The enable row holds for an `en` that rises once the supply has reached its final
value. With `en` tied high through a 1 us supply ramp, the core current is still
outside the 5% band 100 ns after the end of the ramp at tt, ss_hot, ff_cold and
ff_hot (`celxo:spec:powerup_settle` in `signoff/pending`, datasheet, Enable and
ready timing).

The run's `rshunt` of 1 Tohm from every node to ground adds about 2.1 ohm to the
bench crystal's 25 ohm arm in the `clock` and `reenable` benches (design notes), so
those two benches run a crystal about 8% lossier than specified.

The whole `.ci/run` took 16 minutes 48 s of wall time on 8 cores and 109
CPU-minutes (6,510 s user and 48 s system time, from `/usr/bin/time -v` around
`.ci/run` in a clean clone with an empty HOME, beside a copy of the shared lock
folder, on an otherwise idle machine) at the commit "README and datasheet: the
result tables predate the netlist form, the amplitude hold and the enable
extender's supply detector; one statement of the power-up condition" (09603a3).
The commit that records this paragraph changes only the README. The run at
d2aa01b, on the circuits of that time, took 29 minutes 8 s and 172 CPU-minutes.
The table gives the time of each bench in the run at 09603a3, summed over its
runs, from the file times of each run's folder (first file written to last). Every
ngspice run is single-threaded and signoff ran at most eight at once on eight
cores, so these elapsed times stand above CPU time where eight runs shared the
machine. A fault's time is the wall time of its folder, with its rebuild and its
wait for free cores.

| Configuration, bench | Runs | Minutes |
|---|---|---|
| `core`: DRC, LVS, extraction, `ac` at five corners, layout fault (wall time) | 5 | 0.4 |
| `bias`: DRC, LVS, extraction, `wakeup` alone at five corners (wall time) | 5 | 0.6 |
| `celxo`: `clock` (15 ps, 1.23 us) | 5 | 32.3 |
| `celxo`: `duty`, ten samples a corner | 50 | 13.3 |
| `celxo`: `model` (fit, detector and enable decks, Icarus, two sine-driven passes) | 5 | 11.6 |
| `celxo`: `running` (started at the steady drive, one or two 0.55 us passes) | 5 | 10.8 |
| `celxo`: `amp` | 5 | 10.4 |
| `celxo`: `threshold`, ten samples at ss_cold and ff_hot | 20 | 9.8 |
| `celxo`: `wakeup` | 5 | 3.8 |
| `celxo`: `ac`, nominal and ten samples a corner | 55 | 1.9 |
| `celxo`: `rearm` | 5 | 1.3 |
| `celxo`: `trip`, ten samples at ss_cold and ff_hot | 20 | 1.1 |
| `celxo`: `flow` (stock OpenROAD flow, two threads) | 1 | 1.0 |
| `celxo`: `powerup` at ss_cold and ff_hot | 2 | 0.5 |
| `celxo`: `loop`, `powerdown`, `rtl`, `reset` | 8 | 0.3 |
| `celxo` fault: no start-up kick (`wakeup`) | 5 | 3.5 |
| `celxo` fault: shorted `rs` (`model`) | 5 | 3.5 |
| `celxo` fault: rest timer too short (`rearm`) | 5 | 1.2 |
| `celxo` fault: `mn` gate grounded (`ac`) | 5 | 0.3 |
| `celxo` fault: clock-gate latch open in the high phase (`rtl`) | 1 | under 0.1 |
| `celxo` fault: counter and `ready` cleared on clock edges only (`reset`) | 1 | under 0.1 |

The `celxo` configuration's spec check took 12.3 minutes of wall time and its
faults 3.5 minutes. The rest of the CPU time went to the builds (netlists,
Verilator, the two layouts and their extraction and merge) and the project's own
tests.

## Building and testing

```
make          # every view: netlists, the logic's Verilator library, the drawn core and bias, their merged extractions
make check    # the views, the project's own tests and the whole sign-off
```

The test command is `make check`. It netlists the xschem leaf cells, builds the
ready logic's Verilator library for ngspice's `d_cosim`, draws the core and the
bias with Magic (`make layout`), extracts both and merges their fingers into
multi-finger devices at `pre_layout=1`, the form that the macro's benches simulate
(design notes, Netlist form of the drawn devices), runs the project's own tests (the
finger merge, the model bench's fit, the flow's figures, the kit cell models for
Icarus, the Re(Z) curves' reader, the bench crystal's reader, the measurement
scripts of the long records, and the logic's unit, model and reset tests in
Icarus), then runs `signoff run` whole on
`signoff/core.toml`, `signoff/bias.toml` and `signoff/celxo.toml` and prints
`signoff/pending`.

The project needs these tools on the PATH: `signoff` (the sign-off command),
`ngspice`, `xschem`, `magic`, `iverilog` and `vvp`, `verilator`, `yosys` (with its
built-in `read_slang`), `openroad`, `klayout` and `make`, a Python with the
`klayout` module (`$PYTHON_EXE`), the IHP SG13G2 kit under `$PDK_ROOT`, and
OpenROAD-flow-scripts with its ihp-sg13g2 platform under `$FLOW_HOME`.
`.ci/run` installs the Debian packages it uses and calls `make check`.

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item is listed in `signoff/pending` with its reason,
and the macro is not released while any row stands there, except one that three
recorded attempts show out of reach.

`make crossings` runs the shortest benches once at the crossings of the
specification's ranges and the re-enable into a ringing crystal (`benches/crossings.toml`,
outside CI). Its results are recorded in `doc/crossings.rst`. A crossing that misses
a row or fails to run is listed in `build/crossings/failed`, the remaining crossings
still run, and the target then fails.

`make powerup_records` runs the `powerup` bench on a 10 us supply ramp at ss_cold and
ff_hot and the whole circuit from a 1 us ramp with `en` tied high at tt
(`benches/powerup.toml`, outside CI). Its results are recorded in `doc/enable.rst`.

`make slice` draws one 60-finger slice of the core's PMOS with the core's own
drawing procedures, extracts it and compares its gate capacitances in each netlist
form against the schematic device (outside CI, design notes, Netlist form of the
drawn devices).

`make plots` and `make c0` draw the datasheet's Re(Z) curves (`doc/re_z_frequency.png`,
`doc/re_z_c0.png`) from the decks in `benches/curves.toml`, outside CI. The curves are
described in `doc/curves.rst`.

`make startup` and `make noise` are the long records, outside CI
(`benches/records.toml`, which includes `signoff/celxo.toml`). `make startup` runs
the whole macro from the crystal's thermal-noise current to `ready` with the
crystal's motional arms scaled in time, runs the model at the same corners and
scale, and draws `doc/startup.png`. `make noise` gives the phase-noise and jitter
estimates from `.noise`. Each corner runs in a folder of its own under
`build/records/`, so `make -j2 startup` runs two corners at once. Their results
are recorded in `doc/records.rst`.

The plots need matplotlib, which CI does not install (`python3 -m pip install
matplotlib`, or set `PYTHON_PLOT` to a Python that has it). `make test` does not
need it.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `celxo_enable`, `celxo_core`, `celxo_bias`, `celxo_squarer`, `celxo_peak`, `celxo_comparator`, `celxo_amplitude_hold` |
| `cells/` | hand-written top (`celxo_analog`, `celxo`) and the estimated wire loads |
| `layout/` | Magic scripts of the drawn blocks (`celxo_core`, `celxo_bias`) and of one slice of the core's PMOS for the netlist-form comparison (`slice_mp`) |
| `scripts/` | resistor markers added to the GDS, the finger merge of the extracted core, layout pictures, the flow's figures, the kit cell models for Icarus, the Re(Z) curves and their plots, the start-up envelope, the model's start-up run, the phase-noise estimate, the start-up plot and the reader of the bench crystal's values |
| `rtl/` | `celxo_ready` and its `d_cosim` wrapper |
| `model/` | real-number model of the oscillator |
| `flow/` | the ready logic's OpenROAD flow: script, settings, timing and pin constraints, and per-corner report |
| `benches/` | ngspice decks, one for each bench, the crystal model, and the model bench (`model.py` with its decks and fit in `benches/model/`) |
| `signoff/` | the configurations of the macro and of the drawn core and bias, the locked limits (a copy, never edited) and the pending list |
| `tests/` | the logic's Icarus tests (unit, around the model, reset), the script tests and their cases, and the planted faults |
| `doc/` | the datasheet, design notes of each block and of the model, the design review, the failures met on the way, the curves and the long records |
