"""Start-up envelopes of the transistor record against the model, one panel a corner.

usage: python3 scripts/startup_plot.py OUT.png TITLE CORNER:ENVELOPE.csv[:MODEL.csv] ...
"""
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402


def columns(path):
    if not os.path.isfile(path):
        sys.exit(f"startup_plot: no {path}")
    with open(path) as data:
        rows = list(csv.DictReader(data))
    if not rows:
        sys.exit(f"startup_plot: {path} is empty")
    return {name: [float(row[name]) for row in rows] for name in rows[0]}


def last_crossing(times, values, level):
    """Time after which the envelope stays above level; the enable's swing of xin
    can show as a few cycles of large amplitude before the growth."""
    below = [index for index, value in enumerate(values) if value < level]
    if not below or below[-1] + 1 >= len(values):
        sys.exit(f"startup_plot: an envelope does not end above {level:.3g} mV")
    return times[below[-1] + 1]


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: startup_plot.py OUT.png TITLE CORNER:ENVELOPE.csv[:MODEL.csv] ...")
    out, title, entries = sys.argv[1], sys.argv[2], sys.argv[3:]
    figure, axes = pyplot.subplots(1, len(entries), figsize=(3.4 * len(entries), 2.8), dpi=90,
                                   sharey=True, squeeze=False)
    for axis, entry in zip(axes[0], entries):
        corner, transistor, *model = entry.split(":")
        record = columns(transistor)
        axis.semilogy(record["time_tau"], record["xin_mv"], color="black", linewidth=0.9,
                      label="transistors, extracted core")
        if model:
            fit = columns(model[0])
            axis.semilogy(fit["time_tau"], fit["xin_mv"], color="tab:red", linewidth=0.9,
                          linestyle="--", label="model, from noise")
            # the transistor run starts from the enable's kick, so the model is also
            # drawn shifted onto it where both reach 1% of the final amplitude
            level = 0.01 * record["xin_mv"][-1]
            shift = last_crossing(record["time_tau"], record["xin_mv"], level) \
                - last_crossing(fit["time_tau"], fit["xin_mv"], level)
            axis.semilogy([time + shift for time in fit["time_tau"]], fit["xin_mv"], color="tab:blue",
                          linewidth=0.8, linestyle=":", label="model, shifted")
        axis.set_xlim(0, record["time_tau"][-1])
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("time from en (scaled tau)", fontsize=8)
        axis.grid(True, which="major", linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel("xin amplitude (mV)", fontsize=8)
    axes[0][0].legend(fontsize=7, loc="lower right")
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
