"""Start-up of the real-number model with the crystal scaled in time, as in the transistor record.

usage: python3 scripts/startup_model.py PARAMETERS SCALE FOLDER [SPAN_TAU]

PARAMETERS holds the model bench's fit for one corner, a "NAME = value" line each.
"""
import os
import re
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import crystal  # noqa: E402
import envelope  # noqa: E402

PARAMETERS = ["TEMP_C", "RE_Z_OHM", "RE_Z_PASSIVE_OHM", "IM_Z_OHM", "KNEE_A", "ORDER",
              "XIN_PER_A_OHM", "THRESHOLD_V", "WAKE_NS", "RUN_HOLD_NS", "DETECT_NS"]


def fail(message):
    print(f"startup_model: {message}", file=sys.stderr)
    sys.exit(1)


def read_parameters(path):
    if not os.path.isfile(path):
        fail(f"no {path}")
    found = {}
    for number, line in enumerate(open(path), start=1):
        if not line.strip():
            continue
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match:
            fail(f"{path}:{number}: not a NAME = value line")
        name, value = match.groups()
        if name not in PARAMETERS:
            fail(f"{path}:{number}: unknown parameter {name}")
        try:
            found[name] = float(value)
        except ValueError:
            fail(f"{path}:{number}: {name} is not a number: {value}")
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        fail(f"{path} has no {', '.join(missing)}")
    return found


def main():
    if len(sys.argv) not in (4, 5):
        fail("usage: startup_model.py PARAMETERS SCALE FOLDER [SPAN_TAU]")
    settings = read_parameters(sys.argv[1])
    scale = float(sys.argv[2])
    folder = os.path.abspath(sys.argv[3])
    span = float(sys.argv[4]) if len(sys.argv) == 5 else 7.0
    os.makedirs(folder, exist_ok=True)
    settings.update({"SCALE": scale, "SPAN_TAU": span})
    try:
        settings.update({f"CRYSTAL_{name}": value for name, value in crystal.model().items()})
    except (OSError, ValueError) as error:
        fail(str(error))

    # compile and run in Icarus
    binary = os.path.join(folder, "startup_record")
    command = ["iverilog", "-g2012", "-o", binary,
               *(f"-Pstartup_tb.{name}={value:.9g}" for name, value in settings.items()),
               os.path.join(ROOT, "benches", "model", "startup_tb.sv"),
               os.path.join(ROOT, "model", "celxo_model.sv"),
               os.path.join(ROOT, "rtl", "celxo_ready.sv")]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        fail(f"iverilog failed: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "vvp.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"vvp failed, see {folder}/vvp.log")

    printed = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) not in printed:
            printed[match.group(1)] = float(match.group(2))

    table = numpy.loadtxt(os.path.join(folder, "model_envelope.txt"), skiprows=1, ndmin=2)
    if table.shape[0] < 100 or table.shape[1] != 3:
        fail("model_envelope.txt is short or has the wrong columns")
    times_tau, current, xin = table[:, 0], table[:, 1], table[:, 2]
    with open(os.path.join(folder, "model_envelope.csv"), "w") as out:
        out.write("time_tau,imot_ma,xin_mv\n")
        for row in zip(times_tau, current * 1e3, xin * 1e3):
            out.write("%.6f,%.6g,%.6g\n" % row)

    figures = envelope.startup_figures(times_tau, current, 0.25)
    print(f"noise_na = {printed['noise_a'] * 1e9:.4g}")
    print(f"growth_per_tau = {figures['growth']:.4f}")
    print(f"final_ma = {figures['final'] * 1e3:.4f}")
    print(f"final_xin_mv = {numpy.mean(xin[times_tau >= times_tau[-1] - 0.25]) * 1e3:.2f}")
    print(f"settle_tau = {figures['settle_tau']:.4f}")
    for name in ("amp_ok_tau", "ready_tau"):
        if name not in printed:
            fail(f"the model printed no {name} within {span} tau")
        print(f"{name} = {printed[name]:.4f}")


if __name__ == "__main__":
    main()
