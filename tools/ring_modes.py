#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ring_modes.py   linear mode growth of a multi-path inverting ring
# -----------------------------------------------------------------------------
"""Growth rate and frequency of every mode of a multi-path inverting ring.

Each stage is a transconductance into its own node capacitance, C dv_i/dt =
-g0 v_i - sum_j w_j v_(i-j), with the PMOS and NMOS weights of one look-back
added because both invert. A mode with phase step phi = 2 pi k / N around the
ring grows at -g0 - sum_j w_j cos(j phi) and turns at sum_j w_j sin(j phi),
both in units of the stage's total transconductance over its node capacitance.
"""
import argparse

import numpy as np


def weights(text):
    pairs = (item.split(":") for item in text.split(",") if item)
    return {int(back): float(weight) for back, weight in pairs}


def modes(stages, lookback, loss):
    """Rows of (k, phase step in degrees, growth, frequency)."""
    backs = np.array(sorted(lookback))
    drive = np.array([lookback[j] for j in backs])
    rows = []
    for k in range(stages):
        phi = 2 * np.pi * k / stages
        growth = -loss - np.sum(drive * np.cos(backs * phi))
        turn = np.sum(drive * np.sin(backs * phi))
        rows.append((k, np.degrees(phi), growth, abs(turn)))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--stages", type=int, default=9)
    parser.add_argument("--pmos", default="3:0.35,1:0.15", help="look-back:weight pairs")
    parser.add_argument("--nmos", default="3:0.2,1:0.3", help="look-back:weight pairs")
    parser.add_argument("--loss", type=float, default=0.0, help="stage output conductance over its total transconductance")
    args = parser.parse_args()

    lookback = weights(args.pmos)
    for back, weight in weights(args.nmos).items():
        lookback[back] = lookback.get(back, 0.0) + weight
    total = sum(lookback.values())
    lookback = {back: weight / total for back, weight in lookback.items()}
    mean_j = sum(back * weight for back, weight in lookback.items())

    rows = modes(args.stages, lookback, args.loss)
    primary = max(rows, key=lambda row: row[2])

    # table
    print(f"look-back weights  {', '.join(f'{b}: {w:.3f}' for b, w in sorted(lookback.items()))}")
    print(f"weighted J         {mean_j:.3f}")
    print(f"stage loss g0      {args.loss:.3f}")
    print()
    print(f"{'mode':>4}  {'step (deg)':>10}  {'growth':>8}  {'frequency':>9}  {'growth/primary':>14}  state")
    for k, step, growth, turn in rows:
        state = "primary" if k in (primary[0], args.stages - primary[0]) else ("grows" if growth > 0 else "decays")
        print(f"{k:>4}  {step:>10.1f}  {growth:>8.3f}  {turn:>9.3f}  {growth / primary[2]:>14.3f}  {state}")


if __name__ == "__main__":
    main()
