"""Envelope of a start-up run, cycle by cycle, and its times in tau.

usage: python3 scripts/envelope.py [RUN_FOLDER]    (default $SIGNOFF_DIR)
"""

import math
import os
import re
import sys

import numpy

COLUMNS = ["time", "v(xin)", "imot", "v(en)", "amp_ok", "v(ready)"]
SETTLE_BAND = 0.05


def fail(message):
    print(f"envelope: {message}", file=sys.stderr)
    sys.exit(1)


def printed_values(path, names):
    if not os.path.isfile(path):
        fail(f"no {path}")
    found = {}
    for line in open(path):
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"{path}: {match.group(1)} is not a number: {match.group(2)}")
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"{path} has no {', '.join(missing)}")
    return found


def load_waveforms(path):
    if not os.path.isfile(path):
        fail(f"no {path}")
    with open(path) as data:
        header = data.readline().split()
        if header != COLUMNS:
            fail(f"{path}: columns {header}, expected {COLUMNS}")
        rows = []
        for number, line in enumerate(data, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(COLUMNS):
                fail(f"{path}:{number}: {len(words)} values, expected {len(COLUMNS)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                fail(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < 100:
        fail(f"{path}: only {len(rows)} rows")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        fail(f"{path}: a value is not finite")
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        fail(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def rising_crossings(time, signal, level):
    below = signal < level
    index = numpy.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_rise_after(time, signal, level, start):
    crossings = rising_crossings(time, signal, level)
    crossings = crossings[crossings > start]
    return crossings[0] if len(crossings) else None


def cycle_amplitudes(time, signals, reference):
    """Amplitude of each signal over every cycle of the reference.

    A cycle runs between rising zero crossings of the reference. Each signal is
    fitted there with an offset, a slope and a sine at the cycle's own
    frequency, so a drifting mean does not count as amplitude.
    """
    edges = rising_crossings(time, reference, 0.0)
    if len(edges) < 10:
        fail(f"only {len(edges)} cycles in the reference")
    centres, periods, amplitudes = [], [], [[] for _ in signals]
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time < stop)
        if numpy.count_nonzero(inside) < 8:
            fail(f"fewer than 8 samples in the cycle at {start:.4g} s")
        centre = 0.5 * (start + stop)
        phase = 2 * math.pi * (time[inside] - start) / (stop - start)
        basis = numpy.column_stack([numpy.ones(phase.size), phase, numpy.cos(phase), numpy.sin(phase)])
        for index, signal in enumerate(signals):
            solution = numpy.linalg.lstsq(basis, signal[inside], rcond=None)[0]
            amplitudes[index].append(math.hypot(solution[2], solution[3]))
        centres.append(centre)
        periods.append(stop - start)
    return numpy.array(centres), numpy.array(periods), [numpy.array(values) for values in amplitudes]


def startup_figures(times_tau, envelope, tail_tau):
    """Small-signal growth, the start it extrapolates to, the final value, drift and settling."""
    after = times_tau >= 0
    if numpy.count_nonzero(after) < 20:
        fail("fewer than 20 cycles after the start")
    times_tau, envelope = times_tau[after], envelope[after]
    tail = times_tau >= times_tau[-1] - tail_tau
    final = numpy.mean(envelope[tail])

    # The small-signal part lies between these fractions of the final value,
    # above the kick that the enable gives the arm and below compression.
    low, high = 0.003 * final, 0.1 * final
    reached = numpy.nonzero(envelope >= high)[0]
    if not len(reached):
        fail("the envelope never reaches a tenth of its final value")
    below = numpy.arange(len(envelope)) < reached[0]
    chosen = below & (envelope > low)
    if numpy.count_nonzero(chosen) < 10:
        fail(f"fewer than 10 cycles between {low:.3g} and {high:.3g}")
    growth, intercept = numpy.polyfit(times_tau[chosen], numpy.log(envelope[chosen]), 1)

    late = times_tau >= times_tau[-1] - 2 * tail_tau
    drift = numpy.polyfit(times_tau[late], envelope[late], 1)[0] / final
    outside = numpy.nonzero(numpy.abs(envelope / final - 1) > SETTLE_BAND)[0]
    settle = times_tau[outside[-1] + 1] if len(outside) and outside[-1] + 1 < len(times_tau) else times_tau[0]
    return {
        "growth": growth,
        "start": math.exp(intercept),
        "final": final,
        "drift": drift,
        "settle_tau": settle,
    }


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("no run folder given and SIGNOFF_DIR is not set")

    settings = printed_values(os.path.join(folder, "run.log"), ["scale", "tau_us", "ipreset_na"])
    scale = settings["scale"]
    tau = settings["tau_us"] * 1e-6
    noise = settings["ipreset_na"] * 1e-9
    waves = load_waveforms(os.path.join(folder, "startup.txt"))
    time = waves["time"]
    supply = numpy.max(waves["v(en)"])
    if supply <= 0:
        fail("en never rises")

    # times from en
    t_en = first_rise_after(time, waves["v(en)"], 0.5 * supply, time[0])
    if t_en is None:
        fail("en never rises")
    t_amp = first_rise_after(time, waves["amp_ok"], 0.5 * supply, t_en)
    t_ready = first_rise_after(time, waves["v(ready)"], 0.5 * supply, t_en)

    centres, periods, (motional, xin) = cycle_amplitudes(time, [waves["imot"], waves["v(xin)"]], waves["imot"])
    times_tau = (centres - t_en) / tau
    with open(os.path.join(folder, "envelope.csv"), "w") as out:
        out.write("time_us,time_tau,imot_ma,xin_mv\n")
        for row in zip(centres * 1e6, times_tau, motional * 1e3, xin * 1e3):
            out.write("%.6f,%.6f,%.6g,%.6g\n" % row)

    figures = startup_figures(times_tau, motional, 0.25)
    final_xin = numpy.mean(xin[times_tau >= times_tau[-1] - 0.25])
    late = times_tau >= times_tau[-1] - 0.5

    print(f"noise_na = {noise * 1e9:.4g}")
    print(f"start_na = {figures['start'] * 1e9:.4g}")
    print(f"growth_per_tau = {figures['growth']:.4f}")
    print(f"final_ma = {figures['final'] * 1e3:.4f}")
    print(f"final_xin_mv = {final_xin * 1e3:.2f}")
    print(f"drift_pct_per_tau = {100 * figures['drift']:.3f}")
    print(f"settle_tau = {figures['settle_tau']:.4f}")
    print(f"freq_mhz = {1e-6 / numpy.mean(periods[late]):.4f}")
    if t_amp is None:
        fail("amp_ok never rises after en")
    if t_ready is None:
        fail("ready never rises after en")
    amp_tau = (t_amp - t_en) / tau
    ready_tau = (t_ready - t_en) / tau
    print(f"amp_ok_tau = {amp_tau:.4f}")
    print(f"amp_ok_xin_mv = {1e3 * numpy.interp(t_amp, centres, xin):.2f}")
    print(f"ready_tau = {ready_tau:.4f}")

    # The enable kicks the arm above its noise current, so the growth fit is
    # extrapolated back to en and a start from the noise takes ln(start / noise)
    # / growth longer.
    print(f"ready_from_noise_tau = {ready_tau + math.log(figures['start'] / noise) / figures['growth']:.4f}")

    # Unscaled: the growth keeps its e-folds per tau and starts from the real
    # crystal's noise, sqrt(scale) lower, while the count from amp_ok to ready
    # is a fixed time that shrinks by scale. The wake-up and the detector's
    # delay stay in the growth time, so this figure is high by their share.
    real_start = math.log(figures["start"] * math.sqrt(scale) / noise) / figures["growth"]
    print(f"ready_unscaled_tau = {amp_tau + real_start + (ready_tau - amp_tau) / scale:.4f}")


if __name__ == "__main__":
    main()
