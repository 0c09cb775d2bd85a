#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_tuning.py   oscillator tuning curves of the 16 bands
# -----------------------------------------------------------------------------
"""Plot frequency against vctrl for every band from the figures that the ring
bench prints (f_lo_bK_mhz, f_mid_bK_mhz, f_hi_bK_mhz at 0.45, 0.85, 1.25 V)."""
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

WINDOW = (0.45, 0.85, 1.25)


def main(log, target):
    text = open(log).read()
    figure, axes = plt.subplots(figsize=(6.4, 4.8))
    bands = 0
    for band in range(16):
        points = []
        for name in ("lo", "mid", "hi"):
            match = re.search(rf"(?m)^f_{name}_b{band}_mhz\s*=\s*(\S+)", text)
            if not match:
                sys.exit(f"plot_tuning: f_{name}_b{band}_mhz is missing from {log}")
            points.append(float(match[1]))
        axes.plot(WINDOW, points, marker=".", linewidth=0.8)
        axes.annotate(str(band), (WINDOW[-1], points[-1]), fontsize=6, xytext=(3, 0), textcoords="offset points")
        bands += 1
    axes.axhspan(400, 800, color="0.92")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Ring tuning curves, ring bench at tt (extracted ring)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
