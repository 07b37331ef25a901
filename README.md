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

Every figure below comes from one run of `signoff run signoff/celxo.toml` in CI on
the schematic netlists with estimated wire loads (no block is drawn yet). Limits are
the specification's.

RESULTS_TABLE

## Building and testing

The test command is `make check`. It netlists the xschem leaf cells, builds the ready
logic's Verilator library for ngspice's `d_cosim`, runs the logic's Icarus test, then
runs `signoff run signoff/celxo.toml` whole and prints `signoff/pending`.

The project needs these tools on the PATH: `signoff` (the sign-off command), `ngspice`,
`xschem`, `iverilog`, `verilator` and `make`, and the IHP SG13G2 kit under
`$PDK_ROOT`. `.ci/run` installs the Debian packages it uses and calls `make check`.

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item is listed in `signoff/pending` with its reason,
and the macro is not released while any row stands there.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `celxo_enable`, `celxo_core`, `celxo_bias`, `celxo_squarer`, `celxo_peak`, `celxo_comparator` |
| `cells/` | hand-written top (`celxo_analog`, `celxo`) and the estimated wire loads |
| `rtl/` | `celxo_ready` and its `d_cosim` wrapper |
| `benches/` | ngspice decks, one for each bench, and the crystal model |
| `signoff/` | the configuration, the locked limits (a copy, never edited) and the pending list |
| `tests/` | the logic's Icarus test and the planted faults |
| `doc/` | design notes, the design review and the failures met on the way |
