#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run_reset.py   Icarus reset test of the logic
# -----------------------------------------------------------------------------
"""Compile rtl/*.sv with tb_reset.sv, run it and print the unknown output bits.

Run from the project's root. The build goes to $SIGNOFF_DIR when signoff runs
the bench, and to build/reset otherwise. Nothing is printed as a figure unless
the compile and the simulation both ran to their end.
"""
import re
import sys

from icarus import ROOT, IcarusError, cpu_seconds, simulate

TESTBENCH = ROOT / "bench" / "reset" / "tb_reset.sv"
TOTALS = re.compile(r"^reset test totals: unknown (\d+) checked (\d+)$", re.M)
POINT = re.compile(r"\s(\d+) of \d+ bits unknown")
FINISHED = "reset test finished"


def fail(message):
    print(f"reset test error: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    try:
        log = simulate("tb_reset", [TESTBENCH], "reset")
    except IcarusError as error:
        fail(str(error))
    if FINISHED not in log:
        sys.stderr.write(log)
        fail("simulation did not finish")

    totals = TOTALS.findall(log)
    if len(totals) != 1:
        fail("no single totals line in the simulation log")
    unknown, checked = (int(value) for value in totals[0])
    if checked == 0:
        fail("no output bit was checked")

    # figures
    for line in log.splitlines():
        point = POINT.search(line)
        if point and int(point.group(1)) > 0:
            print(line)
    print(f"checked_bits = {checked}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {cpu_seconds():.2f}")


if __name__ == "__main__":
    main()
