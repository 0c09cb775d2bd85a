#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_lock.py   lock transient of the closed loop
# -----------------------------------------------------------------------------
"""Plot the phase error of every reference cycle and vctrl from loop.txt,
which the loop bench writes in its run folder."""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import argyle_bench as bench  # noqa: E402
import phase_error as pe  # noqa: E402


def main(source, target, title):
    columns = bench.read_columns(source)
    times = list(columns["time"])
    reference = pe.rising_edges(times, list(columns["v(xcore.ref_clk)"]), 0.9)
    feedback = pe.rising_edges(times, list(columns["v(fb)"]), 0.9)
    start = json.loads(Path(source).with_name("loop.json").read_text())["pump_on"]
    cycles = [(edge, error) for edge, error in pe.cycle_errors(reference, feedback, 1 / bench.F_REF)
              if error is not None and edge > start]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot([edge * 1e6 for edge, _ in cycles], [error * 1e12 for _, error in cycles], ".", markersize=3)
    upper.axhspan(-100, 100, color="0.9")
    upper.set_ylabel("fb - ref (ps)")
    upper.set_title(title)
    step = max(1, len(times) // 4000)
    lower.plot([time * 1e6 for time in times[::step]], list(columns["v(vctrl)"])[::step], linewidth=0.8)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "Lock transient")
