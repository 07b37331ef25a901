import os
import shutil
import subprocess
import sys
import tempfile
import harness

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "phase_noise.py")
CASES = os.path.join(ROOT, "tests", "cases", "noise")


def run(case, raw="pins_noise.raw"):
    folder = tempfile.mkdtemp()
    for name, target in ((case, "run.log"), (raw, "pins_noise.raw")):
        source = os.path.join(CASES, name)
        if os.path.exists(source):
            shutil.copy(source, os.path.join(folder, target))
    result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    return result.returncode, harness.figures(result.stdout)


near = harness.near


# Hand-computed case: 4kT at 300 K is 1.65678e-20 J, so 4kT R3 = 4.14195e-19 V^2/Hz,
# and pins_nv is its root, giving F = 2. I = 0.3 V / 100 ohm = 3 mA, L1 = 1.5 mH:
# S_e / (4 L1^2 I^2 (2 pi)^2) = 8.28389e-19 / 3.19775e-9 = 2.59053e-10 Hz.
# The floor is (3 nV)^2 / (0.3 V)^2 = 1e-16, -160 dBc/Hz.
def test_known_phase_noise():
    code, figures = run("known.log")
    assert code == 0
    near(figures, "noise_factor", 2.0, 1e-3)
    near(figures, "motional_ma", 3.0, 1e-4)
    near(figures, "q_loaded", 58629.7, 1.0)
    near(figures, "floor_dbc", -160.0, 0.01)
    # 2.59053e-14 + 1e-16 at 100 Hz, 2.59053e-16 + 1e-16 at 1 kHz
    near(figures, "pn_100hz_dbc", -135.85, 0.01)
    near(figures, "pn_1000hz_dbc", -154.45, 0.01)
    near(figures, "pn_1000000hz_dbc", -160.0, 0.01)


def test_known_jitter():
    code, figures = run("known.log")
    assert code == 0
    # 2 (2.59053e-10 (1/12e3 - 1/20e6) + 1e-16 (20e6 - 12e3)) = 3.99764e-9 rad^2
    near(figures, "jitter_band_fs", 64.705, 0.01)
    # 500 uV / (10 x 2 pi x 155.52 MHz x 0.3 V)
    near(figures, "squarer_jitter_fs", 170.562, 0.01)
    # 200 uV above 10 MHz
    near(figures, "squarer_fast_jitter_fs", 68.225, 0.01)
    near(figures, "squarer_input_uv", 50.0, 1e-3)


def test_resistor_check():
    code, figures = run("known.log")
    near(figures, "rppd_noise_ratio", 1.0, 1e-3)
    near(figures, "rhigh_noise_ratio", 1.0, 1e-3)
    # silent and weak resistors void the estimate
    for case in ("silent_rppd.log", "low_rhigh.log"):
        code, _ = run(case)
        assert code != 0, case


# pins_noise.raw: a core resistor of 3e-10 and a PMOS of 4e-10 V/rtHz, 5e-10 in all
def test_device_shares():
    code, figures = run("known.log")
    assert code == 0
    near(figures, "pins_poly_pct", 36.0, 0.01)
    near(figures, "pins_mos_pct", 64.0, 0.01)
    near(figures, "core_poly_resistors", 1, 0)
    for raw in ("pins_silent_core.raw", "pins_not_adding.raw", "pins_garbled.raw", "missing.raw"):
        code, _ = run("known.log", raw)
        assert code != 0, raw


def test_garbled_inputs_fail():
    for case in ("empty_value.log", "no_gain.log", "missing.log"):
        code, _ = run(case)
        assert code != 0, case


if __name__ == "__main__":
    sys.exit(harness.run(globals()))
