import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "re_z_curves.py")
CASES = os.path.join(ROOT, "tests", "cases", "re_z")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import re_z_curves as curves
import harness


def case(name):
    return os.path.join(CASES, name)


def near(a, b, tolerance=1e-6):
    return abs(a - b) <= tolerance * max(1.0, abs(b))


def raises(function, *args):
    try:
        function(*args)
    except (OSError, ValueError):
        return True
    return False


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def shifted_sweeps(offsets):
    # one folder per netlist, each corner's sweep the case sweep moved up by its offset
    folder = tempfile.mkdtemp()
    frequency, re_z = curves.read_sweep(case("sweep.dat"))
    for netlist in curves.NETLISTS:
        os.makedirs(os.path.join(folder, netlist))
        for corner, offset in offsets.items():
            with open(os.path.join(folder, netlist, f"{corner}.dat"), "w") as handle:
                handle.write(" frequency re_z\n")
                for f, r in zip(frequency, re_z):
                    handle.write(f" {f:.10e} {r + offset:.10e}\n")
    return folder


def test_crystal_modes():
    crystal = curves.read_crystal(case("crystal.spice"))
    assert near(crystal["fundamental"]["f"], 50e6) and crystal["fundamental"]["r"] == 12
    assert near(crystal["third"]["f"], 150e6) and crystal["third"]["r"] == 30
    assert near(crystal["fifth"]["f"], 250e6) and crystal["fifth"]["r"] == 60


def test_crystal_without_fifth_fails():
    assert raises(curves.read_crystal, case("crystal_no_r5.spice"))
    assert raises(curves.read_crystal, case("missing.spice"))


def test_sweep_known_answer():
    frequency, re_z = curves.read_sweep(case("sweep.dat"))
    assert len(frequency) == 15 and frequency[0] == 20e6 and frequency[-1] == 300e6
    figures = curves.sweep_figures(frequency, re_z, curves.read_crystal(case("crystal.spice")))
    assert near(figures["fundamental"], 70.0), figures
    assert near(figures["third"], -30.0), figures
    assert near(figures["fifth"], 20.0), figures
    assert near(figures["fundamental_band_least"], 58.0), figures
    # the fall at 120 MHz, not the rise at 240 MHz
    assert near(figures["crossover"], 120e6), figures


def test_crossover_takes_last_fall():
    frequency = [1e6, 2e6, 3e6, 4e6, 5e6]
    assert near(curves.crossover(frequency, [1.0, -1.0, 1.0, -1.0, -2.0], 4.5e6), 3.5e6)


def test_sweep_sign_swapped_fails():
    frequency, re_z = curves.read_sweep(case("sweep.dat"))
    assert raises(curves.crossover, frequency, [-value for value in re_z], 150e6)


def test_value_outside_sweep_fails():
    frequency, re_z = curves.read_sweep(case("sweep.dat"))
    assert raises(curves.value_at, frequency, re_z, 310e6)
    assert raises(curves.value_at, frequency, re_z, 10e6)


def test_garbled_sweeps_fail():
    for name in ("sweep_no_header.dat", "sweep_unsorted.dat", "sweep_bad_number.dat",
                 "sweep_three_columns.dat", "sweep_empty.dat", "missing.dat"):
        assert raises(curves.read_sweep, case(name)), name


def test_worst_in_both_orders():
    for values in ({"tt": -110.0, "ss_hot": -96.0}, {"ss_hot": -96.0, "tt": -110.0}):
        assert curves.worst(values, max) == ("ss_hot", -96.0)
        assert curves.worst(values, min) == ("tt", -110.0)


def test_report_picks_worst_corner_in_both_orders():
    offsets = dict(zip(curves.CORNERS, [0.0, 5.0, 2.0, -3.0, -1.0]))
    for order in (offsets, dict(zip(curves.CORNERS, [-1.0, -3.0, 2.0, 5.0, 0.0]))):
        folder = shifted_sweeps(order)
        result = run("sweep", case("crystal.spice"), folder)
        shutil.rmtree(folder)
        assert result.returncode == 0, result.stderr
        highest = max(order, key=order.get)
        lowest = min(order, key=order.get)
        lines = result.stdout.splitlines()
        assert f"extracted worst third overtone, highest: {-30 + order[highest]:.1f} ohm at {highest}" in lines
        assert f"extracted worst fifth overtone, lowest: {20 + order[lowest]:.1f} ohm at {lowest}" in lines
        assert f"schematic worst least from 40 to 62 MHz: {58 + order[lowest]:.1f} ohm at {lowest}" in lines
        assert "extracted fifth overtone loss cancelled at: no corner" in lines


def test_report_lists_corners_where_fifth_starts():
    offsets = dict.fromkeys(curves.CORNERS, 0.0)
    offsets["ff_cold"] = -85.0
    offsets["ss_hot"] = -79.0
    folder = shifted_sweeps(offsets)
    result = run("sweep", case("crystal.spice"), folder)
    shutil.rmtree(folder)
    assert result.returncode == 0, result.stderr
    assert "extracted fifth overtone loss cancelled at: ff_cold" in result.stdout.splitlines()


def test_report_with_missing_corner_fails():
    folder = shifted_sweeps(dict.fromkeys(curves.CORNERS, 0.0))
    os.remove(os.path.join(folder, "schematic", "ff_hot.dat"))
    result = run("sweep", case("crystal.spice"), folder)
    shutil.rmtree(folder)
    assert result.returncode != 0
    assert run("sweep", case("crystal.spice")).returncode != 0


def test_c0_known_answer():
    c0, re_z = curves.read_c0(case("c0.dat"))
    assert len(c0) == 21
    assert near(curves.value_at(c0, re_z, 1.5), -125.0)
    assert near(curves.c0_reach(c0, re_z), 2.5)
    miss_c0, miss_re_z = curves.read_c0(case("c0_miss.dat"))
    assert curves.c0_reach(miss_c0, miss_re_z) is None


def test_c0_reach_worst_in_both_orders():
    for reach in ({"tt": 2.28, "ff_cold": 1.96}, {"ff_cold": 1.96, "tt": 2.28}):
        assert curves.worst(reach, min) == ("ff_cold", 1.96)


def test_garbled_c0_fails():
    for name in ("c0_missing_step.dat", "c0_wrong_frequency.dat", "c0_two_columns.dat",
                 "sweep.dat", "missing.dat"):
        assert raises(curves.read_c0, case(name)), name
    assert run("c0", tempfile.mkdtemp()).returncode != 0


if __name__ == "__main__":
    sys.exit(harness.run(globals()))
