import math
import os
import subprocess
import sys
import tempfile
import harness

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "startup_model.py")
CASES = os.path.join(ROOT, "tests", "cases", "startup_model")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import crystal  # noqa: E402

ARM = crystal.model()
SCALE = 150
L1 = ARM["L1_H"] / SCALE
R3 = ARM["R3_OHM"]
TAU = 2 * L1 / R3

# WAKE_NS and DETECT_NS of parameters.txt
WAKE = 80e-9
DETECT = 300e-9


def run(case, scale=SCALE):
    folder = tempfile.mkdtemp()
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case), str(scale), folder],
                            capture_output=True, text=True)
    return result.returncode, harness.figures(result.stdout)


near = harness.near


def re_z(current):
    # parameters.txt: -100 ohm at rest, +50 ohm passive, knee 2 mA, order 2
    return 50 - 150 / (1 + (current / 2e-3) ** 2)


def growth_time(start, stop):
    steps = 20000
    total = 0.0
    for k in range(steps):
        current = start * (stop / start) ** ((k + 0.5) / steps)
        rate = (-re_z(current) - R3) / (2 * L1)
        total += math.log(stop / start) / steps / rate
    return total


def test_known_model_startup():
    code, figures = run("parameters.txt")
    assert code == 0
    noise = math.sqrt(2 * 1.380649e-23 * 300.15 / L1)
    near(figures, "noise_na", noise * 1e9, 0.01)
    # small signal: (100 - 25) / 25 e-folds per tau, slightly compressed near the top
    near(figures, "growth_per_tau", 3.0, 0.06)
    # re z reaches -25 ohm where (a / knee)^2 = 1
    near(figures, "final_ma", 2.0, 0.02)
    near(figures, "final_xin_mv", 196.0, 2.0)
    amp_ok = (WAKE + growth_time(noise, 0.16 / 98) + DETECT) / TAU
    near(figures, "amp_ok_tau", amp_ok, 0.01)


def test_ready_after_130_edges():
    code, figures = run("parameters.txt")
    assert code == 0
    # oscillation pulled above 155.52 MHz by the -560 ohm reactance of the core
    omega = (560 + math.sqrt(560 ** 2 + 4 * L1 / (ARM["C3_F"] * SCALE))) / (2 * L1)
    period = 2 * math.pi / omega
    edges = (figures["ready_tau"] - figures["amp_ok_tau"]) * TAU / period
    assert 128.5 <= edges <= 131.5, edges


def test_garbled_inputs_fail():
    for case in ("bad_number.txt", "no_knee.txt", "unknown_name.txt", "missing.txt"):
        code, _ = run(case)
        assert code != 0, case


if __name__ == "__main__":
    sys.exit(harness.run(globals()))
