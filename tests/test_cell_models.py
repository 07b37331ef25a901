import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "cell_models.py")
CASES = os.path.join(ROOT, "tests", "cases", "cells")


def run(case):
    out = os.path.join(tempfile.mkdtemp(), "cells.v")
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case), out],
                            capture_output=True, text=True)
    return result.returncode, out


def test_flop_runs_in_icarus():
    code, out = run("flop.v")
    assert code == 0
    text = open(out).read()
    assert "specify" not in text and "ifnone" not in text
    assert "assign delayed_D = D;" in text and "assign delayed_CLK = CLK;" in text
    binary = out + ".vvp"
    build = subprocess.run(["iverilog", "-o", binary, out, os.path.join(CASES, "flop_tb.v")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    # captures 1 on the first edge, holds it, then captures 0
    assert result.stdout.split("\n")[:3] == ["q = 1", "q = 1", "q = 0"], result.stdout


def test_open_specify_fails():
    code, _ = run("open_specify.v")
    assert code != 0


def test_missing_file_fails():
    code, _ = run("no_such_file.v")
    assert code != 0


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
