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
import re
import sys

from icarus import ROOT, IcarusError, cpu_seconds, simulate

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
    try:
        log = simulate("tb_sequence", TESTBENCH, "sequence")
    except IcarusError as error:
        fail(str(error))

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
    print(f"cpu_s = {cpu_seconds():.2f}")


if __name__ == "__main__":
    main()
