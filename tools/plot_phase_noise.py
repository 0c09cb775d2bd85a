#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_phase_noise.py   closed-loop phase noise by source at 800 MHz
# -----------------------------------------------------------------------------
"""Plot the phase_noise.csv that bench model writes at tt."""
import csv
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target, run="bench model at tt, extracted ring"):
    with open(source) as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or rows[0][0] != "offset_hz":
        sys.exit(f"plot_phase_noise: {source} is not a phase-noise table")
    names = rows[0][1:]
    try:
        data = [[float(value) for value in row] for row in rows[1:]]
    except ValueError as error:
        sys.exit(f"plot_phase_noise: {source}: {error}")
    offsets = [row[0] for row in data]
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    for index, name in enumerate(names, 1):
        values = [10 * math.log10(max(row[index], 1e-30)) for row in data]
        style = {"color": "black", "linewidth": 1.6} if name == "total" else {"linewidth": 0.9}
        if name == "ring_free":
            style = {"color": "0.6", "linestyle": "--", "linewidth": 0.9}
        label = "free ring and vbias" if name == "ring_free" else name
        axes.semilogx(offsets, values, label=label, **style)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(bottom=-170)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title(f"Phase noise at 800 MHz by source, closed loop ({run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:4])
