#!/usr/bin/env python3
"""Model bench: fits the real-number model from the core at this corner, runs it in
Icarus, and compares its steady amplitude with the sine-driven transistor core."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches/model"))
sys.path.insert(0, str(ROOT / "scripts"))
import crystal  # noqa: E402
import fit  # noqa: E402

ARM = crystal.model()
R3_OHM = ARM["R3_OHM"]
VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set: run this bench through signoff")
    return value


def values(text):
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise SystemExit(f"unreadable value in line: {line.strip()}")
    return found


def need(found, names, what):
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"{what} printed no {', '.join(missing)}")
    return [found[name] for name in names]


def spice(deck, folder, extra=None):
    """Run a deck in the run folder, with signoff's header and cells."""
    text = (ROOT / deck).read_text()
    if ".include header.spice" not in text:
        title, body = text.split("\n", 1)
        text = f"{title}\n.include header.spice\n.include cells.spice\n{body}"
    cells = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = text.replace(".include cells.spice", f'.include cells.spice\n.include "{cells}"', 1)
    text = text.replace(".include header.spice", f'.include "{environment("SIGNOFF_HEADER")}"')
    text = text.replace(".include cells.spice", f'.include "{environment("SIGNOFF_NETLIST")}"', 1)
    text = re.sub(r"(?m)^\.include (cells|benches)/", rf".include {ROOT}/\1/", text)
    if extra is not None:
        (folder / extra[0]).write_text(extra[1])
        text = text.replace(f".include {extra[0]}", f'.include "{folder / extra[0]}"')
    path = folder / Path(deck).name
    path.write_text(text)
    log = folder / (path.stem + ".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    output = log.read_text()
    if done.returncode or re.search(r"(?mi)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", output):
        raise SystemExit(f"ngspice failed on {deck}; see {log}")
    return output


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    temperature = float(environment("SIGNOFF_TEMP"))
    supply = float(environment("SIGNOFF_VDD"))

    # small-signal impedance across the pins at rest
    rest = values(spice("benches/model/rest.sp", folder))
    re_z, im_z, xin_per_a = need(rest, ["re_z_ohm", "im_z_ohm", "xin_per_a_ohm"], "rest.sp")
    xin_rest, xout_rest, gn_rest = need(rest, ["xin_q_v", "xout_q_v", "gn_q_v"], "rest.sp")
    print(f"re_z_ohm = {re_z:.3f}")
    print(f"im_z_ohm = {im_z:.3f}")

    # the core's dc transfer surface
    spice("benches/model/surface.sp", folder)
    core = fit.Core(fit.read_surface(folder / "surface_xin.txt"), fit.read_surface(folder / "surface_gn.txt"), supply)

    # the network around the core's conduction, with the surface's slopes at rest
    slopes = core.slopes(xin_rest, gn_rest, xout_rest, supply / 60)
    conduction = "".join(f".param {name}={value:.9g}\n" for name, value in zip(
        ("slope_xin", "slope_gn", "slope_xout"), slopes))
    pins, output = fit.read_responses(spice("benches/model/network.sp", folder, ("conduction.spice", conduction)))
    passive = (pins[1] - pins[0]).real
    print(f"re_z_passive_ohm = {passive:.3f}")

    steady = None
    knee, order = 1.0, 1.0
    if re_z >= -R3_OHM:
        print(f"the core presents {re_z:.1f} ohm at rest and cannot start the crystal")
    else:
        # re z against the motional current, by harmonic balance on the surface
        balance = fit.Balance(core, pins, output, gn_rest, supply)
        motionals = numpy.geomspace(1e-4, 20e-3, 28)
        rows = balance.sweep(motionals, stop=0.0)
        motionals = motionals[:len(rows)]
        normalised = (rows[:, 0] - passive) / (re_z - passive)
        knee, order, steady = fit.knee_fit(motionals, normalised, (-R3_OHM - passive) / (re_z - passive))
        xin_per_a = float(numpy.interp(steady, motionals, rows[:, 1])) / steady
        print(f"knee_ma = {1000 * knee:.4f}")
        print(f"order = {order:.4f}")
        print(f"balance_steady_ma = {1000 * steady:.4f}")
        print(f"balance_xin_v = {xin_per_a * steady:.4f}")

    # detector threshold and delay at this corner
    threshold, detect, amp_hold = need(values(spice("benches/threshold.sp", folder)),
                                       ["threshold_mv", "detect_ns", "amp_hold_ns"], "threshold.sp")
    print(f"threshold_mv = {threshold:.2f}")
    print(f"detect_ns = {detect:.2f}")
    print(f"amp_hold_ns = {amp_hold:.2f}")

    # bias wake-up and the enable extender's hold at this corner
    wake, hold = need(values(spice("benches/model/enable.sp", folder)), ["wake_ns", "run_hold_ns"], "enable.sp")
    print(f"wake_ns = {wake:.2f}")
    print(f"run_hold_ns = {hold:.2f}")

    # the model in Icarus
    build = folder / "icarus"
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir()
    settings = {"TEMP_C": temperature, "RE_Z_OHM": re_z, "RE_Z_PASSIVE_OHM": passive, "IM_Z_OHM": im_z,
                "KNEE_A": knee, "ORDER": order,
                "XIN_PER_A_OHM": xin_per_a, "THRESHOLD_V": threshold / 1000,
                "WAKE_NS": wake, "RUN_HOLD_NS": hold, "DETECT_NS": detect}
    (folder / "model_parameters.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in settings.items()))
    arm = {f"CRYSTAL_{name}": value for name, value in ARM.items()}
    # the hold bears on no start-up, so the start-up record's parameter file leaves it out
    hold = {"AMP_HOLD_NS": amp_hold}
    compile_line = ["iverilog", "-g2012", "-o", str(build / "startup"),
                    *(f"-Pstartup_tb.{name}={value:.9g}" for name, value in {**settings, **hold, **arm}.items()),
                    str(ROOT / "benches/model/startup_tb.sv"), str(ROOT / "model/celxo_model.sv"), str(ROOT / "rtl/celxo_ready.sv")]
    subprocess.run(compile_line, check=True)
    run = subprocess.run(["vvp", "-n", str(build / "startup")], capture_output=True, text=True, check=True)
    (build / "startup.log").write_text(run.stdout)
    model = values(run.stdout)
    startup, = need(model, ["startup_tau"], "the model")
    print(f"startup_tau = {startup:.3f}")
    if steady is None:
        return

    # the sine-driven transistor core, started at the model's amplitude and
    # stepped along the model's slope of re z
    model_steady, = need(model, ["steady_a"], "the model")
    ratio_to_knee = (model_steady / knee) ** order
    slope = -(re_z - passive) * order * ratio_to_knee / (model_steady * (1 + ratio_to_knee) ** 2)
    output = spice("benches/model/steady.sp", folder, ("drive.spice", f".param drive_start={model_steady:.6g} slope={slope:.6g}\n"))
    passes = [(float(drive), float(resistance)) for drive, resistance in
              re.findall(r"(?m)^pass \d+ drive = (\S+) re_z = (\S+)\s*$", output)]
    if len(passes) < 2 or min(abs(resistance + R3_OHM) for _, resistance in passes) > 0.5:
        raise SystemExit(f"steady.sp did not come within 0.5 ohm of {-R3_OHM} ohm in two passes or more")
    transistor = fit.crossing_pair(passes, -R3_OHM)
    print(f"steady_passes = {len(passes)}")
    print(f"model_steady_ma = {1000 * model_steady:.4f}")
    print(f"transistor_steady_ma = {1000 * transistor:.4f}")
    print(f"amplitude_error_pct = {100 * abs(model_steady / transistor - 1):.3f}")


if __name__ == "__main__":
    main()
