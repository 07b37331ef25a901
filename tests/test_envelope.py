import math
import os
import shutil
import subprocess
import sys
import tempfile

import numpy
import harness

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "envelope.py")
CASES = os.path.join(ROOT, "tests", "cases", "envelope")

# synthetic start-up: kick, decay to a least value, then logistic growth
TAU = 0.5e-6
SCALE = 100
NOISE = 10e-9
FREQUENCY = 160e6
T_EN = 5.05e-9
T_LEAST = 0.1e-6
LEAST = 0.5e-6
KICK = 1e-6
FINAL = 3e-3
GROWTH = 4.0
T_AMP = 1.2e-6
T_READY = 1.8e-6
XIN_PER_A = 100.0
RUN_LOG = f"scale = {SCALE}\ntau_us = {TAU * 1e6}\nipreset_na = {NOISE * 1e9}\n"


def envelope(time):
    rate = GROWTH / TAU
    before = LEAST * (KICK / LEAST) ** ((T_LEAST - time) / (T_LEAST - T_EN))
    after = FINAL / numpy.sqrt(1 + (FINAL / LEAST) ** 2 * numpy.exp(-2 * rate * (time - T_LEAST)))
    return numpy.where(time < T_LEAST, before, after)


def edge(time, at, high=1.2, width=50e-12):
    return high * numpy.clip((time - at) / width, 0, 1)


def write_case(folder, ready=True):
    time = numpy.arange(0, 3e-6, 1 / (FREQUENCY * 24))
    amplitude = envelope(time)
    imot = amplitude * numpy.sin(2 * math.pi * FREQUENCY * time)
    xin = 0.6 + 0.02e6 * time + XIN_PER_A * amplitude * numpy.sin(2 * math.pi * FREQUENCY * time + 0.3)
    en = edge(time, 5e-9, width=0.1e-9)
    # kit outputs blip high at the start, so the first edges of amp_ok and ready fall
    blip = 0.6 * (time < 1e-9)
    amp_ok = blip + edge(time, T_AMP)
    ready_wave = blip + (edge(time, T_READY) - edge(time, 2.5e-6) if ready else 0 * time)
    with open(os.path.join(folder, "startup.txt"), "w") as out:
        out.write(" time            v(xin)          imot            v(en)           amp_ok          v(ready)\n")
        for row in zip(time, xin, imot, en, amp_ok, ready_wave):
            out.write(" ".join("%.9e" % value for value in row) + "\n")
    with open(os.path.join(folder, "run.log"), "w") as out:
        out.write("Circuit: synthetic\n" + RUN_LOG)


def run(folder):
    result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    return result.returncode, harness.figures(result.stdout)


near = harness.near


def good_case():
    folder = tempfile.mkdtemp()
    write_case(folder)
    return folder


def test_known_startup():
    code, figures = run(good_case())
    assert code == 0
    amp_tau = (T_AMP - T_EN) / TAU
    ready_tau = (T_READY - T_EN) / TAU
    near(figures, "amp_ok_tau", amp_tau, 2e-3)
    near(figures, "ready_tau", ready_tau, 2e-3)
    near(figures, "growth_per_tau", GROWTH, 0.02 * GROWTH)
    near(figures, "final_ma", FINAL * 1e3, 0.01 * FINAL * 1e3)
    near(figures, "final_xin_mv", XIN_PER_A * FINAL * 1e3, 0.01 * XIN_PER_A * FINAL * 1e3)
    # the growth extrapolated back to en
    start = LEAST * math.exp(-GROWTH * (T_LEAST - T_EN) / TAU)
    near(figures, "start_na", start * 1e9, 0.03 * start * 1e9)
    near(figures, "freq_mhz", FREQUENCY / 1e6, 1e-3 * FREQUENCY / 1e6)
    near(figures, "noise_na", NOISE * 1e9, 1e-6)


def test_settling_and_drift():
    code, figures = run(good_case())
    assert code == 0
    # envelope within 5% once (final / a)^2 - 1 = 0.108
    ratio = 1 / 0.95 ** 2 - 1
    settle = T_LEAST + math.log((FINAL / LEAST) ** 2 / ratio) * TAU / (2 * GROWTH)
    near(figures, "settle_tau", (settle - T_EN) / TAU, 0.06)
    near(figures, "drift_pct_per_tau", 0.0, 0.05)


def test_noise_corrections():
    code, figures = run(good_case())
    assert code == 0
    ready_tau = (T_READY - T_EN) / TAU
    start = LEAST * math.exp(-GROWTH * (T_LEAST - T_EN) / TAU)
    near(figures, "ready_from_noise_tau", ready_tau + math.log(start / NOISE) / GROWTH, 0.02)
    amp_tau = (T_AMP - T_EN) / TAU
    count = (T_READY - T_AMP) / TAU / SCALE
    real = math.log(start * math.sqrt(SCALE) / NOISE) / GROWTH
    near(figures, "ready_unscaled_tau", amp_tau + real + count, 0.02)


def test_no_ready_fails():
    folder = tempfile.mkdtemp()
    write_case(folder, ready=False)
    code, _ = run(folder)
    assert code != 0


def test_garbled_inputs_fail():
    cases = [
        ("run_no_tau.log", None),
        ("run_bad_number.log", None),
        (None, "startup_bad_header.txt"),
        (None, "startup_text.txt"),
        (None, "startup_short.txt"),
        (None, "startup_nan.txt"),
        (None, "missing.txt"),
    ]
    for log, data in cases:
        folder = good_case()
        if log:
            shutil.copy(os.path.join(CASES, log), os.path.join(folder, "run.log"))
        if data:
            os.remove(os.path.join(folder, "startup.txt"))
            source = os.path.join(CASES, data)
            if os.path.exists(source):
                shutil.copy(source, os.path.join(folder, "startup.txt"))
        code, _ = run(folder)
        assert code != 0, (log, data)


if __name__ == "__main__":
    sys.exit(harness.run(globals()))
