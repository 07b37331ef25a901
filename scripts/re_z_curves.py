"""Read the Re(Z) sweeps of benches/re_z_sweep.sp and benches/re_z_c0.sp and print their figures.

usage: python3 scripts/re_z_curves.py sweep CRYSTAL.spice DIR   (DIR/NETLIST/CORNER.dat)
       python3 scripts/re_z_curves.py c0 DIR                    (DIR/CORNER.dat)

Every corner named in CORNERS must be there. A missing or garbled file is an error.
"""

import math
import os
import re
import sys

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
NETLISTS = ["extracted", "schematic"]
C0_STEPS = [round(0.1 * tenths, 1) for tenths in range(10, 31)]
C0_FREQUENCY = 155.52e6
OVERTONE_LIMIT = -75.0
FUNDAMENTAL_BAND = (40e6, 62e6)


def number(text, where):
    try:
        result = float(text)
    except ValueError:
        raise ValueError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(result):
        raise ValueError(f"{where}: not finite: {text!r}")
    return result


def read_crystal(path):
    params = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)\s*$", line.strip(), re.IGNORECASE)
            if match:
                params[match.group(1).lower()] = number(match.group(2), path)
    crystal = {}
    for mode, rank in (("fundamental", 1), ("third", 3), ("fifth", 5)):
        key = f"xtal_r{rank}"
        if key not in params:
            raise ValueError(f"{path}: no {key}")
        crystal[mode] = {"rank": rank, "r": params[key]}
    if "xtal_f3" not in params:
        raise ValueError(f"{path}: no xtal_f3")
    for mode in crystal.values():
        mode["f"] = params["xtal_f3"] * mode["rank"] / 3
    return crystal


def read_sweep(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["frequency", "re_z"]:
        raise ValueError(f"{path}: no 'frequency re_z' header")
    frequency, re_z = [], []
    for index, words in enumerate(lines[1:], 2):
        if len(words) != 2:
            raise ValueError(f"{path}:{index}: expected two columns")
        frequency.append(number(words[0], f"{path}:{index}"))
        re_z.append(number(words[1], f"{path}:{index}"))
    if len(frequency) < 2:
        raise ValueError(f"{path}: fewer than two points")
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise ValueError(f"{path}: frequency does not rise")
    return frequency, re_z


def read_c0(path):
    c0, re_z = [], []
    with open(path) as handle:
        for index, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 3:
                raise ValueError(f"{path}:{index}: expected frequency, c0 and re_z")
            frequency = number(words[0], f"{path}:{index}")
            if abs(frequency - C0_FREQUENCY) > 1:
                raise ValueError(f"{path}:{index}: frequency {frequency} is not {C0_FREQUENCY}")
            c0.append(number(words[1], f"{path}:{index}"))
            re_z.append(number(words[2], f"{path}:{index}"))
    if [round(value, 3) for value in c0] != C0_STEPS:
        raise ValueError(f"{path}: c0 steps are not 1.0 to 3.0 pF by 0.1 pF")
    return c0, re_z


def value_at(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise ValueError(f"{x} lies outside {xs[0]} to {xs[-1]}")
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def least(xs, ys, low, high):
    inside = [y for x, y in zip(xs, ys) if low < x < high]
    return min(inside + [value_at(xs, ys, low), value_at(xs, ys, high)])


def crossings(xs, ys, level, falling):
    found = []
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if (y0 > level >= y1) if falling else (y0 <= level < y1):
            found.append(x0 + (x1 - x0) * (level - y0) / (y1 - y0))
    return found


def crossover(frequency, re_z, overtone):
    # the last fall through zero below the overtone; a rise back above zero is not one
    below = [x for x in crossings(frequency, re_z, 0.0, falling=True) if x < overtone]
    if not below:
        raise ValueError("Re(Z) never falls through zero below the overtone")
    return below[-1]


def sweep_figures(frequency, re_z, crystal):
    figures = {mode: value_at(frequency, re_z, crystal[mode]["f"]) for mode in crystal}
    figures["fundamental_band_least"] = least(frequency, re_z, *FUNDAMENTAL_BAND)
    figures["crossover"] = crossover(frequency, re_z, crystal["third"]["f"])
    return figures


def c0_reach(c0, re_z, limit=OVERTONE_LIMIT):
    # largest c0 with Re(Z) still at or below the limit; None where even the first step misses
    if re_z[0] > limit:
        return None
    rising = crossings(c0, re_z, limit, falling=False)
    return rising[0] if rising else c0[-1]


def worst(values, pick):
    """Corner and value of the worst result; pick is max or min."""
    corner = pick(values, key=values.get)
    return corner, values[corner]


def sweep_report(crystal_path, folder):
    crystal = read_crystal(crystal_path)
    lines = []
    for netlist in NETLISTS:
        results = {}
        for corner in CORNERS:
            frequency, re_z = read_sweep(os.path.join(folder, netlist, f"{corner}.dat"))
            results[corner] = sweep_figures(frequency, re_z, crystal)
            figures = results[corner]
            lines.append(f"{netlist} {corner}: fundamental {figures['fundamental']:.1f} ohm, "
                         f"least 40 to 62 MHz {figures['fundamental_band_least']:.1f} ohm, "
                         f"crossover {figures['crossover'] / 1e6:.2f} MHz, "
                         f"third {figures['third']:.1f} ohm, fifth {figures['fifth']:.1f} ohm")
        for figure, pick, words in (("third", max, "third overtone, highest"),
                                    ("fundamental_band_least", min, "least from 40 to 62 MHz"),
                                    ("fifth", min, "fifth overtone, lowest")):
            corner, value = worst({name: results[name][figure] for name in results}, pick)
            lines.append(f"{netlist} worst {words}: {value:.1f} ohm at {corner}")
        starts = [corner for corner in CORNERS if results[corner]["fifth"] <= -crystal["fifth"]["r"]]
        lines.append(f"{netlist} fifth overtone loss cancelled at: {', '.join(starts) or 'no corner'}")
    return lines


def c0_report(folder):
    lines = []
    reach = {}
    for corner in CORNERS:
        c0, re_z = read_c0(os.path.join(folder, f"{corner}.dat"))
        reach[corner] = c0_reach(c0, re_z)
        at_spec = value_at(c0, re_z, 1.5)
        text = "none" if reach[corner] is None else f"{reach[corner]:.2f} pF"
        lines.append(f"extracted {corner}: {at_spec:.1f} ohm at 1.5 pF, {re_z[-1]:.1f} ohm at 3.0 pF, "
                     f"at most {OVERTONE_LIMIT:.0f} ohm up to {text}")
    if any(value is None for value in reach.values()):
        lines.append("extracted worst c0 reach: none")
    else:
        corner, value = worst(reach, min)
        lines.append(f"extracted worst c0 reach: {value:.2f} pF at {corner}")
    return lines


def main(argv):
    if len(argv) == 4 and argv[1] == "sweep":
        lines = sweep_report(argv[2], argv[3])
    elif len(argv) == 3 and argv[1] == "c0":
        lines = c0_report(argv[2])
    else:
        print("\n".join(__doc__.strip().splitlines()[2:4]), file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
