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

Every figure below comes from one CI run of `signoff run signoff/celxo.toml` (verdict
SIGNOFF OPEN) on the schematic netlists with estimated wire loads: no block is drawn
yet, so no figure is from an extracted layout, and the model does not exist yet.
Limits are the specification's. The worst value is the one nearest its limit over
the five corners (and the mismatch samples where the row has them).

| Row (specification) | Limit | Worst | Corner | Margin |
|---|---|---|---|---|
| Re(Z) at 155.52 MHz | at most -75 ohm | -81.7 ohm | ss_hot | 6.7 ohm |
| Re(Z) at 155.52 MHz, stretch | at most -100 ohm | -81.7 ohm | ss_hot | missed by 18.3 ohm (stretch) |
| least Re(Z) from 40 to 62 MHz, at rest | above 0 | +52.0 ohm | ss_hot | 52.0 ohm |
| least Re(Z) from 40 to 62 MHz, overtone running | above 0 | +110.7 ohm | ss_hot | 110.7 ohm |
| enable to core current within 5% | at most 100 ns | 72.7 ns | ss_hot | 27.3 ns |
| bias current after enable from zero | at least 1 uA | 109 uA | ss_cold | 108 uA |
| bias loop gain peak | at most 0.9 | 0.518 | ss_cold | 0.382 |
| squarer duty into 2 pF, 10 mismatch samples a corner | 45 to 55% | 46.97% | ss_hot, sample 8 | 1.97% |
| gated clock frequency, typical | 155.47 to 155.63 MHz | 155.516 MHz | tt | 0.046 MHz |
| gated clock frequency, every corner | 155.39 to 155.71 MHz | 155.512 MHz | ss_hot | 0.122 MHz |
| supply current when enabled | at most 3 mA | 2.31 mA | tt | 0.69 mA |
| supply current when disabled, stretch | at most 2 uA | 2.39 uA | ff_hot | missed by 0.39 uA (stretch) |
| start-up to clock-ready, model | at most 15 tau | not measured | | pending: model not built |
| model amplitude against the core | at most 15% | not measured | | pending: model not built |
| logic bench around the model | 0 failures | not measured | | pending |
| logic reset test | 0 unknown outputs | not measured | | pending |
| flow violations, slack slow and fast | 0, at least 0 ns | not measured | | pending: flow not built |

| Project row | Limit | Worst | Corner | Margin |
|---|---|---|---|---|
| last `clk_out` pulse when `en` falls 0.2 ns into a high phase | at least 2.89 ns | 3.144 ns | ff_hot | 0.254 ns |
| amplitude at `xin` where `amp_ok` rises | 100 to 250 mV | 175.1 mV (highest), 125.0 mV (lowest) | ss_cold, ff_hot | 25.0 mV |
| `amp_ok` after a short disable below threshold | 0 | 0 | every corner | met |

The clock rows come from the whole circuit (`clock`: the analog macro in
transistors, the ready logic in Verilator, the crystal preset at 2 mA of motional
current). At tt the envelope of the motional current grew by 0.9% over 1.5 us
(0.73 e-folds per tau, with tau = 2 L1 / R3 = 119.7 us), `ready` rose after
0.92 us and the macro drew 2.31 mA with the logic's 50 uA allowance. The
macro draws 3.52 mA at ff_hot, where no limit applies. The whole CI run took
40 to 46 minutes on 8 cores, above the 30-minute aim; the `clock` and `running` benches take 12 to 15
minutes a corner.

## Building and testing

The test command is `make check`. It netlists the xschem leaf cells, draws the bias
block with Magic (`make layout`), builds the ready logic's Verilator library for
ngspice's `d_cosim`, runs the logic's Icarus test, then runs `signoff run
signoff/bias.toml` and `signoff run signoff/celxo.toml` whole and prints
`signoff/pending`.

The project needs these tools on the PATH: `signoff` (the sign-off command), `ngspice`,
`xschem`, `magic`, `iverilog`, `verilator` and `make`, `$PYTHON_EXE` with the
`klayout` module, and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages it uses and calls `make check`.

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item is listed in `signoff/pending` with its reason,
and the macro is not released while any row stands there.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `celxo_enable`, `celxo_core`, `celxo_bias`, `celxo_squarer`, `celxo_peak`, `celxo_comparator` |
| `cells/` | hand-written top (`celxo_analog`, `celxo`) and the estimated wire loads |
| `layout/` | Magic scripts of the drawn blocks (`celxo_bias`) |
| `scripts/` | GDS post-processing and layout pictures |
| `rtl/` | `celxo_ready` and its `d_cosim` wrapper |
| `benches/` | ngspice decks, one for each bench, and the crystal model |
| `signoff/` | the configurations of the macro and of the drawn core, the locked limits (a copy, never edited) and the pending list |
| `tests/` | the logic's Icarus test and the planted faults |
| `doc/` | design notes, the design review and the failures met on the way |
