#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run_reset.py   Icarus reset test of the logic
# -----------------------------------------------------------------------------
"""Compile rtl/*.sv with tb_reset.sv, run it and print the unknown output bits.

Run from the project's root. The build goes to $SIGNOFF_DIR when signoff runs
the bench, and to build/reset otherwise. Nothing is printed as a figure unless
the compile and the simulation both ran to their end.
"""
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = ROOT / "bench" / "reset" / "tb_reset.sv"
TOTALS = re.compile(r"^reset test totals: unknown (\d+) checked (\d+)$", re.M)
POINT = re.compile(r"\s(\d+) of \d+ bits unknown")
FINISHED = "reset test finished"


def fail(message):
    print(f"reset test error: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    # tools and sources
    iverilog = shutil.which("iverilog")
    if not iverilog:
        fail("iverilog not found")
    vvp = Path(iverilog).resolve().parent / "vvp"
    if not vvp.is_file():
        fail(f"vvp not found beside {iverilog}")

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        fail("no sources in rtl/")
    if not TESTBENCH.is_file():
        fail(f"missing {TESTBENCH}")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "tb_reset.vvp"
    if image.exists():
        image.unlink()

    # compile
    compile_cmd = [iverilog, "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "rtl"),
                   "-s", "tb_reset", "-o", str(image), str(TESTBENCH)] + [str(s) for s in sources]
    result = subprocess.run(compile_cmd, capture_output=True, text=True)
    (work / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        sys.stderr.write(result.stdout + result.stderr)
        fail(f"compile failed (exit {result.returncode})")

    # simulate
    result = subprocess.run([str(vvp), "-n", str(image)], capture_output=True, text=True, cwd=work)
    log = result.stdout + result.stderr
    (work / "reset.log").write_text(log)
    if result.returncode != 0:
        sys.stderr.write(log)
        fail(f"simulation failed (exit {result.returncode})")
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
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.2f}")


if __name__ == "__main__":
    main()
