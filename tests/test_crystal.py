"""Tests of the crystal reader: scripts/crystal.py."""

import os
import subprocess
import sys
import harness

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "crystal")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import crystal  # noqa: E402


def test_known_arm():
    arm = crystal.model(os.path.join(CASES, "arm.spice"))
    assert arm == {"R3_OHM": 40.0, "L1_H": 3e-3, "C3_F": 0.35e-15}, arm


def test_bench_crystal_resonates_at_the_overtone():
    arm = crystal.model()
    frequency = 1 / (2 * 3.141592653589793 * (arm["L1_H"] * arm["C3_F"]) ** 0.5)
    assert abs(frequency / 155.52e6 - 1) < 1e-6, frequency


def test_bad_decks_fail():
    for case in ("garbled.spice", "no_inductance.spice", "missing.spice"):
        try:
            crystal.model(os.path.join(CASES, case))
        except (OSError, ValueError):
            continue
        raise AssertionError(f"{case} was read")


def test_options_for_iverilog():
    done = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "crystal.py"), "top"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "-Ptop.CRYSTAL_L1_H=" in done.stdout and "-Ptop.CRYSTAL_R3_OHM=25" in done.stdout, done.stdout


if __name__ == "__main__":
    sys.exit(harness.run(globals()))
