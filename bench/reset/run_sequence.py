#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run_sequence.py   Icarus sequence testbench of the logic
# -----------------------------------------------------------------------------
"""Compile rtl/*.sv with the stand-in ring and tb_sequence.sv, run it and print
the failed checks.

Run from the project's root. The build goes to $SIGNOFF_DIR when signoff runs
the bench, and to build/sequence otherwise. Every line of the simulation log
must be a check, a note or the summary; anything else stops the bench.
"""
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "bench" / "reset"
TESTBENCH = [BENCH / "ring_stub.sv", BENCH / "tb_sequence.sv"]

PASSED = re.compile(r"^  ok      \S.*$")
FAILED = re.compile(r"^  FAILED  \S.*$")
NOTE = re.compile(r"^  info    \S.*$")
SUMMARY = re.compile(r"^sequence testbench: (\d+) checks, (\d+) failed$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


def fail(message):
    print(f"sequence testbench error: {message}", file=sys.stderr)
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
    for path in TESTBENCH:
        if not path.is_file():
            fail(f"missing {path}")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequence")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "tb_sequence.vvp"
    if image.exists():
        image.unlink()

    # compile
    compile_cmd = [iverilog, "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "rtl"),
                   "-s", "tb_sequence", "-o", str(image)]
    compile_cmd += [str(path) for path in TESTBENCH + sources]
    result = subprocess.run(compile_cmd, capture_output=True, text=True)
    (work / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        sys.stderr.write(result.stdout + result.stderr)
        fail(f"compile failed (exit {result.returncode})")

    # simulate
    result = subprocess.run([str(vvp), "-n", str(image)], capture_output=True, text=True, cwd=work)
    log = result.stdout + result.stderr
    (work / "sequence.log").write_text(log)
    if result.returncode != 0:
        sys.stderr.write(log)
        fail(f"simulation failed (exit {result.returncode})")

    # every line accounted for
    passed, failed, summaries, unparsed = 0, [], [], []
    for line in log.splitlines():
        if PASSED.match(line):
            passed += 1
        elif FAILED.match(line):
            failed.append(line)
        elif SUMMARY.match(line):
            summaries.append(tuple(int(value) for value in SUMMARY.match(line).groups()))
        elif not (NOTE.match(line) or FINISH.match(line)):
            unparsed.append(line)

    if unparsed:
        sys.stderr.write("\n".join(unparsed) + "\n")
        fail(f"{len(unparsed)} unparsed lines in the simulation log")
    if len(summaries) != 1:
        fail("no single summary line in the simulation log")
    checks, failures = summaries[0]
    if checks == 0:
        fail("no check was made")
    if checks != passed + len(failed) or failures != len(failed):
        fail(f"summary of {checks} checks and {failures} failed against "
             f"{passed + len(failed)} check lines and {len(failed)} failed")

    # figures
    for line in failed:
        print(line)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.2f}")


if __name__ == "__main__":
    main()
