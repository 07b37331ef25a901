import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "flow_figures.py")
GOOD = os.path.join(ROOT, "tests", "cases", "flow", "good")
DESIGN = os.path.join("ihp-sg13g2", "celxo_ready", "base")


def copy():
    work = os.path.join(tempfile.mkdtemp(), "flow")
    shutil.copytree(GOOD, work)
    return work


def report(work, corner):
    return os.path.join(work, "reports", DESIGN, f"celxo_ready_{corner}.rpt")


def edit(path, key, value):
    with open(path) as file:
        text = file.read()
    text, count = re.subn(rf"^{key} .*$", f"{key} {value}", text, flags=re.M)
    assert count == 1, key
    with open(path, "w") as file:
        file.write(text)


def run(work):
    result = subprocess.run([sys.executable, SCRIPT, work], capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M))
    return result.returncode, {key: float(value) for key, value in figures.items()}


def test_known_answer():
    code, figures = run(GOOD)
    assert code == 0
    # route 1 + antenna 2, slew 1 at slow and fanout 3 at fast; hot is not timed
    assert figures["violations"] == 7, figures
    assert figures["slack_slow_ns"] == 0.25, figures
    assert figures["slack_fast_ns"] == 0.08, figures
    # 165 uW at 1.32 V, 60 nA from 81 nW at 1.35 V
    assert abs(figures["power_ua"] - 125.0) < 0.05, figures
    assert abs(figures["leakage_na"] - 60.0) < 0.05, figures


def test_slack_worst_of_setup_and_hold_either_way():
    work = copy()
    edit(report(work, "slow"), "setup_slack_ns", "0.2000")
    edit(report(work, "slow"), "hold_slack_ns", "1.5000")
    edit(report(work, "fast"), "setup_slack_ns", "0.3000")
    edit(report(work, "fast"), "hold_slack_ns", "0.0700")
    code, figures = run(work)
    assert code == 0
    assert figures["slack_slow_ns"] == 0.2, figures
    assert figures["slack_fast_ns"] == 0.07, figures


def test_negative_slack_keeps_its_sign():
    work = copy()
    edit(report(work, "fast"), "hold_slack_ns", "-0.0400")
    code, figures = run(work)
    assert code == 0
    assert figures["slack_fast_ns"] == -0.04, figures


def test_power_worst_at_another_corner():
    work = copy()
    edit(report(work, "slow"), "total_power_w", "1.62e-4")
    edit(report(work, "hot"), "leakage_power_w", "2.7e-8")
    edit(report(work, "slow"), "leakage_power_w", "5.4e-8")
    code, figures = run(work)
    assert code == 0
    assert abs(figures["power_ua"] - 150.0) < 0.05, figures
    assert abs(figures["leakage_na"] - 50.0) < 0.05, figures


def test_missing_inputs_fail():
    for path in (os.path.join("logs", DESIGN, "5_2_route.json"),
                 os.path.join("reports", DESIGN, "celxo_ready_hot.rpt")):
        work = copy()
        os.remove(os.path.join(work, path))
        code, _ = run(work)
        assert code != 0, path
    code, _ = run(os.path.join(tempfile.mkdtemp(), "nothing"))
    assert code != 0


def test_garbled_inputs_fail():
    cases = [
        ("setup_slack_ns", "none"),
        ("total_power_w", "nan"),
        ("supply_v", "0"),
    ]
    for key, value in cases:
        work = copy()
        edit(report(work, "fast"), key, value)
        code, _ = run(work)
        assert code != 0, (key, value)

    work = copy()
    with open(report(work, "slow"), "a") as file:
        file.write("hold_slack_ns 0.5\n")
    code, _ = run(work)
    assert code != 0, "repeated key"

    work = copy()
    edit(report(work, "slow"), "corner", "fast")
    code, _ = run(work)
    assert code != 0, "wrong corner"

    work = copy()
    path = report(work, "fast")
    with open(path) as file:
        lines = [line for line in file if not line.startswith("fanout_violations")]
    with open(path, "w") as file:
        file.writelines(lines)
    code, _ = run(work)
    assert code != 0, "missing key"

    work = copy()
    with open(os.path.join(work, "logs", DESIGN, "5_2_route.json"), "w") as file:
        file.write('{"detailedroute__route__drc_errors": 0}\n')
    code, _ = run(work)
    assert code != 0, "route metrics without antenna counts"


if __name__ == "__main__":
    passed = failed = 0
    for name, test in sorted(globals().items()):
        if name.startswith("test_") and callable(test):
            try:
                test()
                passed += 1
            except AssertionError as error:
                failed += 1
                print(f"FAIL {name}: {error}")
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
