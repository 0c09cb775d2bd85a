#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_lock.py   lock transients against the model, one plot a corner
# -----------------------------------------------------------------------------
import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
PERIOD_US = 0.02


def records(folders):
    found = {}
    for folder in folders:
        for path in sorted(Path(folder).rglob("loop.json")):
            corner = path.parent.name
            if corner in CORNERS:
                found[corner] = json.loads(path.read_text())
    return found


def aligned(measured, model, final):
    """The model's shape about the final error fitted to the run, as the bench compares them."""
    if not model or final is None or measured[0] is None:
        return model
    return [final + (measured[0] - final) * value / model[0] for value in model]


def panel(axis, measured, model, title):
    cycles = range(len(measured))
    axis.plot([cycle * PERIOD_US for cycle in cycles], [error * 1e12 if error is not None else float("nan")
                                                         for error in measured], ".", markersize=3, label="bench")
    axis.plot([cycle * PERIOD_US for cycle in range(len(model))], [error * 1e12 for error in model],
              linewidth=0.9, label="model")
    axis.axhspan(-100, 100, color="0.92")
    axis.set_title(title, fontsize=9)
    axis.set_ylabel("fb - ref (ps)")
    axis.set_xlabel("time from first edge (us)")
    axis.legend(fontsize=7)


def plot(corner, record, target):
    figure, (settle, tran) = plt.subplots(1, 2, figsize=(8, 3))
    measured = [error for _, error in record["settle"]]
    panel(settle, measured, aligned(measured, record["settle_model"], record.get("settle_final")),
          f"{corner}: settling run")
    panel(tran, record["tran"], aligned(record["tran"], record["tran_model"], record.get("tran_final")),
          f"{corner}: whole core on transistors")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="loop bench run folders, searched for CORNER/loop.json")
    parser.add_argument("out", help="folder for lock_transient_CORNER.png")
    args = parser.parse_args()
    found = records(args.runs)
    if not found:
        raise SystemExit("no loop.json under " + ", ".join(args.runs))
    for corner, record in found.items():
        plot(corner, record, Path(args.out) / f"lock_transient_{corner}.png")
        print(f"lock_transient_{corner}.png")


if __name__ == "__main__":
    main()
