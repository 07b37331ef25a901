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
a clock pulse short.

```
   en ──┬──────────────────────────────────────────────────┐
        v                                                  v
   ┌────────┐ run   ┌──────┐ ibias ┌─────────┐ clk_raw ┌─────────────┐
   │ enable ├──┬───>│ bias ├──────>│ squarer ├────────>│ ready logic ├──> clk_out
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

The figures below come from the last CI run of `signoff run signoff/celxo.toml`
(verdict SIGNOFF OPEN), except those of `running`, `duty`, `clock`, `powerdown`
and the mismatch rows, which were measured again with `signoff sim` of single
benches after the bench repairs of review items E3 to E7. All are on the
schematic netlists with estimated wire loads: no block is drawn yet, so no figure
is from an extracted layout, and the model does not exist yet. Limits are the
specification's. The worst value is the one nearest its limit over the five
corners (and the mismatch samples where the row has them).

| Row (specification) | Limit | Worst | Corner | Margin |
|---|---|---|---|---|
| Re(Z) at 155.52 MHz | at most -75 ohm | -81.7 ohm | ss_hot | 6.7 ohm |
| Re(Z) at 155.52 MHz, stretch | at most -100 ohm | -81.7 ohm | ss_hot | missed by 18.3 ohm (stretch) |
| least Re(Z) from 40 to 62 MHz, at rest | above 0 | +52.0 ohm | ss_hot | 52.0 ohm |
| least Re(Z) from 40 to 62 MHz, overtone running | above 0 | +90.9 ohm | ss_cold | 90.9 ohm |
| enable to core current within 5% | at most 100 ns | 72.7 ns | ss_hot | 27.3 ns |
| bias current after enable from zero | at least 1 uA | 109 uA | ss_cold | 108 uA |
| bias loop gain peak | at most 0.9 | 0.518 | ss_cold | 0.382 |
| squarer duty into 2 pF, 10 mismatch samples a corner | 45 to 55% | 46.32% | ss_hot, sample 8 | 1.32% |
| gated clock frequency, typical | 155.47 to 155.63 MHz | 155.530 MHz | tt | 0.060 MHz |
| gated clock frequency, every corner | 155.39 to 155.71 MHz | 155.529 MHz | ss_hot | 0.139 MHz |
| supply current when enabled | at most 3 mA | 2.33 mA | tt | 0.67 mA |
| supply current when disabled, stretch | at most 2 uA | 2.74 uA | ff_hot | missed by 0.74 uA (stretch) |
| start-up to clock-ready, model | at most 15 tau | not measured | | pending: model not built |
| model amplitude against the core | at most 15% | not measured | | pending: model not built |
| logic bench around the model | 0 failures | not measured | | pending |
| logic reset test | 0 unknown outputs | not measured | | pending |
| flow violations, slack slow and fast | 0, at least 0 ns | not measured | | pending: flow not built |

| Project row | Limit | Worst | Corner | Margin |
|---|---|---|---|---|
| last `clk_out` pulse when `en` falls 0.2 ns into a high phase | at least 2.89 ns | 3.155 ns | ff_hot | 0.265 ns |
| amplitude at `xin` where `amp_ok` rises | 100 to 250 mV | 175.1 mV (highest), 125.0 mV (lowest) | ss_cold, ff_hot | 25.0 mV |
| the same on a 100 mV/us ramp, 10 mismatch samples a corner | 100 to 250 mV | 209.1 mV (highest), 123.8 mV (lowest) | ss_cold sample 2, ff_hot sample 6 | 23.8 mV |
| `amp_ok` after a short disable below threshold | 0 | 0 | every corner | met |
| Re(Z) at 155.52 MHz, 10 mismatch samples a corner | at most -75 ohm | -75.03 ohm | ss_cold, sample 8 | 0.03 ohm |
| quiescent core current, 10 mismatch samples a corner | at most 3 mA | 2.76 mA | ff_hot, sample 10 | 0.24 mA |
| clock frequency against the ac prediction | within 50 ppm | -44.7 ppm | ff_cold | 5.3 ppm |

The clock rows come from the whole circuit (`clock`: the analog macro in
transistors, the ready logic in Verilator with the kit cells of its clock pins as
the load on `clk_raw`, the crystal preset at 2 mA of motional current). At tt the
envelope of the motional current grew by 0.64% over 0.85 us (0.90 e-folds per
tau, with tau = 2 L1 / R3 = 119.7 us), `ready` rose after 0.92 us and the macro
drew 2.33 mA with the logic's 50 uA allowance. The deck predicts the frequency
from an ac analysis of its own circuit (155.535 MHz at tt) and runs the
trapezoidal rule at 12 ps, which lowers it by about 12 ppm. The least steady
amplitude at `xin` is 0.261 V, at ff_hot (`running`).

The last CI run took 40 to 46 minutes on 8 cores and 226 CPU-minutes. The table
gives the CPU-minutes of the repaired benches, measured with `/usr/bin/time` on
`signoff sim` at each corner (one ngspice run at a time). The planted dead-core
fault reruns `clock` at tt for another 8.9 CPU-minutes, and the ten `ac` samples
a corner take 1.9 CPU-minutes over the five corners.

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `clock` (12 ps, 1.33 us) | 7.8 | 8.2 | 8.5 | 8.9 | 7.8 |
| `running` (two or three runs of 0.55 us) | 2.0 | 2.9 | 1.7 | 3.2 | 3.1 |
| `duty`, ten samples | 9.5 | 10.2 | 10.0 | 8.1 | 8.6 |
| `threshold`, ten samples | 2.9 | 3.1 | 2.8 | 3.0 | 3.0 |

## Building and testing

The test command is `make check`. It netlists the xschem leaf cells, builds the
ready logic's Verilator library for ngspice's `d_cosim`, draws the core and the
bias with Magic (`make layout`), extracts the core and merges its fingers into
multi-finger devices for the macro's transients, runs the project's own tests (the
finger merge and the logic's Icarus test), then runs `signoff run` whole on
`signoff/core.toml`, `signoff/bias.toml` and `signoff/celxo.toml` and prints
`signoff/pending`.

The project needs these tools on the PATH: `signoff` (the sign-off command),
`ngspice`, `xschem`, `magic`, `iverilog`, `verilator` and `make`, a Python with the
`klayout` module (`$PYTHON_EXE`), and the IHP SG13G2 kit under `$PDK_ROOT`.
`.ci/run` installs the Debian packages it uses and calls `make check`.

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item is listed in `signoff/pending` with its reason,
and the macro is not released while any row stands there.

`make crossings` runs the shortest benches once at the crossings of the
specification's ranges and the re-enable into a ringing crystal (`benches/crossings.toml`,
outside CI). Its results are recorded in `doc/crossings.rst`.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `celxo_enable`, `celxo_core`, `celxo_bias`, `celxo_squarer`, `celxo_peak`, `celxo_comparator` |
| `cells/` | hand-written top (`celxo_analog`, `celxo`) and the estimated wire loads |
| `layout/` | Magic scripts of the drawn blocks (`celxo_core`, `celxo_bias`) |
| `scripts/` | resistor markers added to the GDS, the finger merge of the extracted core, layout pictures |
| `rtl/` | `celxo_ready` and its `d_cosim` wrapper |
| `benches/` | ngspice decks, one for each bench, and the crystal model |
| `signoff/` | the configurations of the macro and of the drawn core and bias, the locked limits (a copy, never edited) and the pending list |
| `tests/` | the logic's Icarus test, the finger merge's test and its cases, and the planted faults |
| `doc/` | design notes, the design review and the failures met on the way |
