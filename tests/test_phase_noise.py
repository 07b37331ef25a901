import os
import shutil
import subprocess
import sys
import tempfile
import harness

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "phase_noise.py")
CASES = os.path.join(ROOT, "tests", "cases", "noise")


NOISE_NAMES = ["inoise_spectrum", "onoise_n.xdut.xcore.x1.nr1", "onoise_n.xdut.xcore.x1.nr1_body thermal noise",
               "onoise_n.xdut.xcore.x2.nsg13_lv_pmos", "onoise_n.xdut.xcore.x2.nsg13_lv_pmos_idid",
               "onoise_n.xcheck.nr1", "onoise_spectrum"]


def raw_text(resistor=3e-10, pmos=4e-10, total=5e-10, values_header="Values:"):
    """An ngspice ascii noise raw file: a core resistor and a PMOS across the pins,
    each with its per-source line, a check resistor outside the core and the total."""
    names = ["frequency", *NOISE_NAMES]
    lines = ["Title: test case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 3", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage-density'}" for index, name in enumerate(names)]
    lines.append(values_header)
    for point, frequency in enumerate((155.50e6, 155.52e6, 155.54e6)):
        row = [frequency, 1e-12, resistor, resistor, pmos, pmos, 0.0, total]
        lines.append(f" {point}\t{row[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


RAW_CASES = {
    "pins_noise": raw_text(),
    "pins_silent_core": raw_text(resistor=0.0, pmos=5e-10),
    "pins_not_adding": raw_text(total=7e-10),
    "pins_garbled": raw_text(values_header="Points:"),
}


def run(case, raw="pins_noise"):
    folder = tempfile.mkdtemp()
    source = os.path.join(CASES, case)
    if os.path.exists(source):
        shutil.copy(source, os.path.join(folder, "run.log"))
    if raw in RAW_CASES:
        with open(os.path.join(folder, "pins_noise.raw"), "w") as handle:
            handle.write(RAW_CASES[raw])
    result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    shutil.rmtree(folder)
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


# a core resistor of 3e-10 and a PMOS of 4e-10 V/rtHz, 5e-10 in all
def test_device_shares():
    code, figures = run("known.log")
    assert code == 0
    near(figures, "pins_poly_pct", 36.0, 0.01)
    near(figures, "pins_mos_pct", 64.0, 0.01)
    near(figures, "core_poly_resistors", 1, 0)
    for raw in ("pins_silent_core", "pins_not_adding", "pins_garbled", "missing"):
        code, _ = run("known.log", raw)
        assert code != 0, raw


def test_garbled_inputs_fail():
    for case in ("empty_value.log", "no_gain.log", "missing.log"):
        code, _ = run(case)
        assert code != 0, case


if __name__ == "__main__":
    sys.exit(harness.run(globals()))
