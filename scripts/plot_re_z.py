"""Draw the datasheet's Re(Z) curves from the data that make plots and make c0 collect.

usage: python3 scripts/plot_re_z.py frequency CRYSTAL.spice DIR OUT.png
       python3 scripts/plot_re_z.py c0 DIR OUT.png
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

from re_z_curves import CORNERS, NETLISTS, OVERTONE_LIMIT, read_c0, read_crystal, read_sweep

COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:green", "ff_cold": "tab:red", "ff_hot": "tab:orange"}
STYLES = {"extracted": "-", "schematic": ":"}
MODE_NAMES = {"fundamental": "fundamental", "third": "third overtone", "fifth": "fifth overtone"}


def save(figure, path):
    # a palette image keeps the committed picture small
    figure.savefig(path, dpi=90)
    plt.close(figure)
    with Image.open(path) as image:
        image.convert("RGB").quantize(colors=256).save(path, optimize=True)


def frequency_plot(crystal_path, folder, out):
    crystal = read_crystal(crystal_path)
    figure, axes = plt.subplots(figsize=(8, 5))
    for netlist in NETLISTS:
        for corner in CORNERS:
            frequency, re_z = read_sweep(os.path.join(folder, netlist, f"{corner}.dat"))
            axes.plot([f / 1e6 for f in frequency], re_z, STYLES[netlist], color=COLOURS[corner],
                      linewidth=1, label=f"{corner}, {netlist}")

    # each mode's loss as -R at its frequency: a mode starts where a curve lies below its bar
    for mode, values in crystal.items():
        f_mhz = values["f"] / 1e6
        axes.axvline(f_mhz, color="grey", linewidth=0.6, linestyle="--")
        axes.hlines(-values["r"], f_mhz - 18, f_mhz + 18, color="tab:pink", linewidth=3)
        right = values["rank"] == 5
        axes.annotate(f"{MODE_NAMES[mode]}\n{f_mhz:.2f} MHz, -{values['r']:.0f} ohm",
                      (f_mhz, -values["r"]), textcoords="offset points", xytext=(-4 if right else 4, 30),
                      ha="right" if right else "left", fontsize=8)
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.axhline(OVERTONE_LIMIT, color="tab:brown", linewidth=0.8, linestyle="-.")
    axes.annotate(f"specification {OVERTONE_LIMIT:.0f} ohm", (22, OVERTONE_LIMIT),
                  textcoords="offset points", xytext=(0, -12), fontsize=8, color="tab:brown")

    axes.set_xlim(20, 300)
    axes.set_ylim(-160, 500)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("Re(Z) across the crystal pins (ohm)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    figure.tight_layout()
    save(figure, out)


def c0_plot(folder, out):
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for corner in CORNERS:
        c0, re_z = read_c0(os.path.join(folder, f"{corner}.dat"))
        axes.plot(c0, re_z, "-o", color=COLOURS[corner], markersize=3, linewidth=1, label=f"{corner}, extracted")
    axes.axhline(OVERTONE_LIMIT, color="tab:brown", linewidth=0.8, linestyle="-.")
    axes.annotate(f"specification {OVERTONE_LIMIT:.0f} ohm", (1.02, OVERTONE_LIMIT),
                  textcoords="offset points", xytext=(0, 4), fontsize=8, color="tab:brown")
    axes.axvline(1.5, color="grey", linewidth=0.8, linestyle="--")
    axes.annotate("largest specified C0", (1.5, axes.get_ylim()[1]), textcoords="offset points",
                  xytext=(4, -12), fontsize=8, color="grey")
    axes.set_xlim(1.0, 3.0)
    axes.set_xlabel("crystal shunt capacitance C0 (pF)")
    axes.set_ylabel("Re(Z) at 155.52 MHz (ohm)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    save(figure, out)


def main(argv):
    if len(argv) == 5 and argv[1] == "frequency":
        frequency_plot(argv[2], argv[3], argv[4])
    elif len(argv) == 4 and argv[1] == "c0":
        c0_plot(argv[2], argv[3])
    else:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
