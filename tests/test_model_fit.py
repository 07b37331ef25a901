"""Tests of the model bench's fit: benches/model/fit.py."""

import math
import sys
import tempfile
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches/model"))
import fit  # noqa: E402

failures = []

# the network's responses at tt with the core's conduction cancelled (the model
# bench's network.sp, drawn core and bias extracted), typed in
NETWORK = """\
response pins 1 xin = -12.4529 107.519 xout = 6.76722 -58.767 gn = -4.8539 41.829
response output 1 xin = -3.83322 -17.9355 xout = 2.864 -82.3112 gn = -1.36679 -7.68427
response output 2 xin = -0.919736 -8.82977 xout = 0.746822 -41.3755 gn = -0.318375 -3.80099
response output 3 xin = -0.397632 -5.88189 xout = 0.335748 -27.6139 gn = -0.132498 -2.53417
"""
NETWORK_SHORT = "".join(line + "\n" for line in NETWORK.splitlines() if "output 3" not in line)


def check(condition, what):
    if not condition:
        failures.append(what)
        print(f"FAIL: {what}")


def must_fail(action, what):
    try:
        action()
    except (SystemExit, ValueError):
        return
    check(False, f"{what} did not fail")


def surface_text(function, step=0.05, top=1.2):
    grid = numpy.arange(0, top + 1e-9, step)
    lines = ["v-sweep -vxout#branch"]
    lines += [f"{gate:.6e} {function(gate, xout):.9e}" for xout in grid for gate in grid]
    return "\n".join(lines) + "\n"


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


with tempfile.TemporaryDirectory() as folder:
    # a linear surface reads back exactly, between grid points too
    linear = fit.read_surface(write(folder, "linear.txt", surface_text(lambda x, o: 0.02 * x + 0.001 * o)))
    value = float(linear(numpy.array([0.333]), numpy.array([0.777]))[0])
    check(abs(value - (0.02 * 0.333 + 0.001 * 0.777)) < 1e-9, f"linear surface read {value}")

    # garbled, cut and missing surfaces fail
    text = surface_text(lambda x, o: x)
    lines = text.splitlines()
    must_fail(lambda: fit.read_surface(write(folder, "garbled.txt", "\n".join(lines[:30] + ["0.1 value"] + lines[31:]))),
              "a garbled surface")
    must_fail(lambda: fit.read_surface(write(folder, "cut.txt", "\n".join(lines[:-7]))), "a cut surface")
    must_fail(lambda: fit.read_surface(Path(folder) / "absent.txt"), "a missing surface")

    # a linear core: pmos slope 20 mA/V on xin, nmos 15 mA/V on gn, 0.5 mA/V on xout
    def pmos(x, o):
        return 0.020 * (x - 0.6) + 0.0005 * (o - 0.6)

    by_xin = fit.read_surface(write(folder, "xin.txt", surface_text(pmos)))
    by_gn = fit.read_surface(write(folder, "gn.txt", surface_text(lambda g, o: 0.015 * (g - 0.4) + pmos(1.2, o))))
    core = fit.Core(by_xin, by_gn, 1.2)
    slopes = core.slopes(0.6, 0.4, 0.6, 0.05)
    check(all(abs(found - wanted) < 1e-7 for found, wanted in zip(slopes, (0.020, 0.015, 0.0005))),
          f"slopes of the linear core {slopes}")

    # its conduction current into xout is minus the surface's slopes times the phasors
    xin, xout, gn = [0.1 + 0.02j, 0, 0], [-0.05 + 0.08j, 0, 0], [0.04, 0, 0]
    harmonics, level = fit.conduction(core, xin, xout, gn, 0.4, 1.2)
    check(abs(level - 0.6) < 1e-3, f"balanced mean {level:.4f} of the linear core, not 0.6")
    wanted = -(0.020 * xin[0] + 0.015 * gn[0] + 0.0005 * xout[0])
    check(abs(harmonics[0] - wanted) < 1e-8, f"fundamental of the linear core {harmonics[0]} against {wanted}")
    check(abs(harmonics[1]) < 1e-8, "a linear core makes no second harmonic")

    # harmonic balance of the linear core gives the linear network's re z at every current
    pins, output = fit.read_responses(NETWORK)
    balance = fit.Balance(core, pins, output, 0.4, 1.2)
    admittance = -numpy.array([0.020, 0.0005, 0.015])
    current = (admittance @ numpy.array(pins)) / (1 - admittance @ numpy.array(output[0]))
    xin_linear, xout_linear = pins[0] + output[0][0] * current, pins[1] + output[0][1] * current
    linear_re_z = (xout_linear - xin_linear).real
    rows = balance.sweep(numpy.array([1e-5, 1e-4]), stop=1e9)
    check(all(abs(row[0] - linear_re_z) < 1e-3 * abs(linear_re_z) for row in rows),
          f"balance of the linear core {rows[:, 0]} against {linear_re_z:.3f}")
    check(linear_re_z < -50, f"the tt network with a 20 mA/V core gives {linear_re_z:.1f} ohm, not a negative resistance")

    # a core whose pmos current saturates, with the small-signal slope of the real one
    # (27 mA/V, below the optimum of this network): -re z falls as the current grows
    def saturating(x, o):
        return 0.004 * math.tanh((x - 0.6) / 0.15) + 0.0005 * (o - 0.6)

    by_xin = fit.read_surface(write(folder, "xin_tanh.txt", surface_text(saturating, step=0.02)))
    by_gn = fit.read_surface(write(folder, "gn_flat.txt", surface_text(lambda g, o: saturating(1.2, o), step=0.02)))
    balance = fit.Balance(fit.Core(by_xin, by_gn, 1.2), pins, output[:1], 0.4, 1.2)
    rows = balance.sweep(numpy.geomspace(1e-5, 8e-3, 12), stop=1e9)
    check(rows[0, 0] < -25 and numpy.all(numpy.diff(rows[:, 0]) > -0.5) and rows[-1, 0] > rows[0, 0] + 20,
          f"a saturating core does not compress: {numpy.round(rows[:, 0], 1)}")

# knee and order come back from an exact curve
currents = numpy.geomspace(1e-4, 2e-2, 200)
for knee, order in ((3e-3, 2.0), (1.5e-3, 1.2)):
    factors = 1 / (1 + (currents / knee) ** order)
    found_knee, found_order, steady = fit.knee_fit(currents, factors, 0.3)
    check(abs(found_knee / knee - 1) < 0.01 and abs(found_order / order - 1) < 0.02,
          f"knee fit {found_knee:.4g} {found_order:.3f} against {knee} {order}")
    check(abs(steady / (knee * (1 / 0.3 - 1) ** (1 / order)) - 1) < 0.01, f"steady point {steady:.4g}")
must_fail(lambda: fit.knee_fit(currents, numpy.linspace(1, 0.9, 200), 0.3), "a curve that never compresses")

# the drive at -25 ohm from two passes, in either order, and no pair fails
passes = [(4.0e-3, -30.0), (4.4e-3, -20.0), (2.0e-3, -80.0)]
for order in (passes, passes[::-1]):
    drive = fit.crossing_pair(order, -25.0)
    check(abs(drive - 4.2e-3) < 1e-9, f"crossing of passes {drive}")
must_fail(lambda: fit.crossing_pair(passes[:1], -25.0), "one pass")
must_fail(lambda: fit.crossing_pair([(4e-3, -30.0), (4e-3, -30.0)], -25.0), "two equal passes")

# the network must print every response
must_fail(lambda: fit.read_responses(NETWORK_SHORT), "a network without the third harmonic")
must_fail(lambda: fit.read_responses("response pins 1 xin = a b xout = 1 2 gn = 3 4\n"), "a garbled response")

# the bench's reader of ngspice and Icarus lines
import importlib.util  # noqa: E402
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
read = bench.values("re_z_ohm = -112.6\nnoise_a = 2.35e-09\nDoing analysis at TEMP = 27\n")
check(read.get("re_z_ohm") == -112.6 and read.get("noise_a") == 2.35e-9, f"values read {read}")
must_fail(lambda: bench.values("startup_tau = fast\n"), "a garbled value")
must_fail(lambda: bench.need({"re_z_ohm": 1.0}, ["re_z_ohm", "im_z_ohm"], "rest.sp"), "a missing value")

print(f"model fit: {len(failures)} failed")
sys.exit(1 if failures else 0)
