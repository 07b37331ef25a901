import os
import subprocess
import sys
import tempfile
import harness

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "merge_fingers.py")
CASES = os.path.join(ROOT, "tests", "cases", "merge")


def run(case):
    out = os.path.join(tempfile.mkdtemp(), "out.spice")
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case), out],
                            capture_output=True, text=True)
    text = open(out).read() if result.returncode == 0 else ""
    return result.returncode, text


def params(line):
    return dict(word.split("=", 1) for word in line.split()[6:])


def test_fingers_merge():
    code, text = run("fingers.spice")
    assert code == 0
    devices = [line for line in text.splitlines() if line.startswith("X")]
    pmos = [line for line in devices if " a " in line and "sg13_lv_pmos" in line]
    assert len(pmos) == 1, pmos
    words = pmos[0].split()
    assert words[1:5] == ["vdd", "a", "y", "vdd"]
    p = params(pmos[0])
    assert abs(float(p["w"]) - 6e-6) < 1e-12
    assert p["ng"] == "3" and p["l"] == "0.3u"
    assert p["pre_layout"] == "1"
    # vdd carries the source of X0 and X2 and the drain of X1
    assert abs(float(p["ad"]) - (0.68 + 0.38 + 0.38) * 1e-12) < 1e-18
    assert abs(float(p["as"]) - (0.38 + 0.38 + 0.38) * 1e-12) < 1e-18
    assert abs(float(p["pd"]) - (4.68 + 2.38 + 2.38) * 1e-6) < 1e-12
    assert abs(float(p["ps"]) - (2.38 + 2.38 + 2.38) * 1e-6) < 1e-12


def test_other_lines_kept():
    code, text = run("fingers.spice")
    assert code == 0
    assert "X3 y a vss vss sg13_lv_nmos" in text
    assert "X4 y vss vdd vdd sg13_lv_pmos" in text
    assert "X6 vss a vss vss sg13_lv_nmos" in text
    assert "X5 y vss cap_cmim l=13u w=13u" in text
    assert "C0 a y 1.5f" in text
    assert text.count("sg13_lv_pmos") == 2


def test_every_device_post_layout():
    code, text = run("fingers.spice")
    assert code == 0
    devices = [line for line in text.splitlines() if "sg13_lv_" in line]
    assert len(devices) == 4, devices
    for line in devices:
        assert params(line).get("pre_layout") == "1", line
        assert line.count("pre_layout=") == 1, line
    assert "pre_layout" not in "".join(line for line in text.splitlines() if "cap_cmim" in line)


def test_garbled_inputs_fail():
    for case in ("no_length.spice", "bad_number.spice", "no_subckt.spice", "missing.spice"):
        code, _ = run(case)
        assert code != 0, case


if __name__ == "__main__":
    sys.exit(harness.run(globals()))
