"""Phase noise and jitter estimates from the small-signal noise figures of the noise bench.

usage: python3 scripts/phase_noise.py [RUN_FOLDER]    (default $SIGNOFF_DIR)

These are estimates from .noise at the operating point at rest. ngspice has no
periodic noise analysis, so the noise of the running, clipping core and the
up-conversion of flicker noise are not in them.
"""
import math
import os
import re
import sys

BOLTZMANN = 1.380649e-23
NAMES = ["kelvin", "xin_amp_v", "xtal_l1", "xtal_r3", "xtal_f3", "xin_per_a_ohm", "squarer_gain",
         "rppd_ohm", "rhigh_ohm", "rppd_nv", "rhigh_nv", "pins_nv", "xin_nv", "squarer_uv", "squarer_fast_uv"]
OFFSETS_HZ = [100, 1e3, 1e4, 1e5, 1e6]
BAND_HZ = (12e3, 20e6)


def fail(message):
    print(f"phase_noise: {message}", file=sys.stderr)
    sys.exit(1)


def printed_values(path):
    if not os.path.isfile(path):
        fail(f"no {path}")
    found = {}
    for line in open(path):
        match = re.match(r"^\s*(\w+)\s*=\s*(\S*)\s*$", line)
        if match and match.group(1) in NAMES:
            try:
                value = float(match.group(2))
            except ValueError:
                fail(f"{path}: {match.group(1)} is not a number: '{match.group(2)}'")
            if not math.isfinite(value):
                fail(f"{path}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in NAMES if name not in found]
    if missing:
        fail(f"{path} has no {', '.join(missing)}")
    return found


def read_raw(path):
    """Vectors of an ngspice ascii raw file, as lists over its points."""
    if not os.path.isfile(path):
        fail(f"no {path}")
    lines = open(path).read().split("\n")
    try:
        start, values = lines.index("Variables:"), lines.index("Values:")
        names = [line.split("\t")[2] for line in lines[start + 1:values]]
        numbers = [float(line.split("\t")[-1]) for line in lines[values + 1:] if line.strip()]
    except (ValueError, IndexError):
        fail(f"{path} is not an ngspice ascii raw file")
    if not names or len(numbers) % len(names):
        fail(f"{path}: {len(numbers)} values for {len(names)} vectors")
    points = len(numbers) // len(names)
    return {name: numbers[index::len(names)] for index, name in enumerate(names)}, points


def device_shares(path):
    """Share of each device in the output noise power at the middle point.

    ngspice lists a device's total and then its parts, each named after the
    total with a suffix; the totals add up in power to onoise_spectrum.
    """
    vectors, points = read_raw(path)
    if "onoise_spectrum" not in vectors:
        fail(f"{path} has no onoise_spectrum")
    middle = points // 2
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in names if not any(name.startswith(other + "_") for other in names)]
    power = {name: vectors[name][middle] ** 2 for name in totals}
    total = vectors["onoise_spectrum"][middle] ** 2
    if total <= 0 or abs(sum(power.values()) / total - 1) > 0.01:
        fail(f"{path}: the devices do not add up to onoise_spectrum")
    return {name[len("onoise_"):]: value / total for name, value in power.items()}


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("no run folder given and SIGNOFF_DIR is not set")
    v = printed_values(os.path.join(folder, "run.log"))
    four_kt = 4 * BOLTZMANN * v["kelvin"]

    # a poly resistor that is silent in .noise voids the estimate
    ratios = {}
    for kind in ("rppd", "rhigh"):
        expected = four_kt * v[f"{kind}_ohm"]
        ratios[kind] = (v[f"{kind}_nv"] * 1e-9) ** 2 / expected if expected > 0 else 0.0
        print(f"{kind}_noise_ratio = {ratios[kind]:.4f}")
    for kind, ratio in ratios.items():
        if not 0.5 < ratio < 2.0:
            fail(f"{kind} shows {ratio:.3g} of its thermal noise in .noise")

    # shares of the noise across the pins; the kit's poly resistors are nr1 in their subcircuits
    shares = device_shares(os.path.join(folder, "pins_noise.raw"))
    with open(os.path.join(folder, "noise_shares.txt"), "w") as out:
        for name, share in sorted(shares.items(), key=lambda item: -item[1]):
            out.write(f"{100 * share:10.3g} %  {name}\n")
    poly = [share for name, share in shares.items() if name.endswith(".nr1")]
    core_poly = [share for name, share in shares.items() if name.endswith(".nr1") and ".xcore." in name]
    mos = [share for name, share in shares.items() if ".nsg13_" in name]
    print(f"pins_poly_pct = {100 * sum(poly):.2f}")
    print(f"pins_mos_pct = {100 * sum(mos):.2f}")
    print(f"core_poly_resistors = {len(core_poly)}")
    if not core_poly or min(core_poly) <= 0:
        fail("a poly resistor of the core adds no noise across the pins")

    # Noise in the loop of the motional arm: the open-circuit noise across the
    # pins and the arm's own r3. With the amplitude held, the quadrature part
    # diffuses the phase: L(f) = S_e / (4 L1^2 I^2 (2 pi f)^2), the Leeson form
    # (2 F k T / P) (f0 / (2 Q f))^2 with P = I^2 R3 / 2 and Q = 2 pi f0 L1 / R3.
    series = (v["pins_nv"] * 1e-9) ** 2 + four_kt * v["xtal_r3"]
    factor = series / (four_kt * v["xtal_r3"])
    current = v["xin_amp_v"] / v["xin_per_a_ohm"]
    quality = 2 * math.pi * v["xtal_f3"] * v["xtal_l1"] / v["xtal_r3"]
    slope = series / (4 * v["xtal_l1"] ** 2 * current ** 2 * (2 * math.pi) ** 2)
    floor = (v["xin_nv"] * 1e-9) ** 2 / v["xin_amp_v"] ** 2
    print(f"noise_factor = {factor:.4f}")
    print(f"motional_ma = {1e3 * current:.4f}")
    print(f"q_loaded = {quality:.6g}")
    print(f"floor_dbc = {10 * math.log10(floor):.2f}")
    for offset in OFFSETS_HZ:
        level = slope / offset ** 2 + floor
        print(f"pn_{offset:.0f}hz_dbc = {10 * math.log10(level):.2f}")

    # phase jitter over the band, both sidebands
    low, high = BAND_HZ
    phase_variance = 2 * (slope * (1 / low - 1 / high) + floor * (high - low))
    jitter = math.sqrt(phase_variance) / (2 * math.pi * v["xtal_f3"])
    print(f"jitter_band_fs = {1e15 * jitter:.3f}")

    # squarer: output noise over its band against the output slope at the crossing
    edge_slope = v["squarer_gain"] * 2 * math.pi * v["xtal_f3"] * v["xin_amp_v"]
    print(f"squarer_jitter_fs = {1e15 * v['squarer_uv'] * 1e-6 / edge_slope:.3f}")
    print(f"squarer_fast_jitter_fs = {1e15 * v['squarer_fast_uv'] * 1e-6 / edge_slope:.3f}")
    print(f"squarer_input_uv = {v['squarer_uv'] / v['squarer_gain']:.3f}")


if __name__ == "__main__":
    main()
