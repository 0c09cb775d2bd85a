#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# bench_cpu.py   CPU time of each bench in a signoff run
# -----------------------------------------------------------------------------
"""Sum the CPU time of every run of each bench under build/signoff/NAME/spec.

Deck benches are timed by ngspice's own 'Total analysis time' line. The loop
bench prints its children's CPU time as cpu_s. A bench whose runs carry
neither is reported as not timed, and the script exits non-zero.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
COMMAND = re.compile(r"(?m)^cpu_s = ([0-9.eE+-]+)")


def main(folder):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        print(f"bench_cpu: no runs under {spec}")
        return 1
    seconds, runs, untimed = defaultdict(float), defaultdict(int), set()
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for log in sorted(bench.rglob("*.log")):
            text = log.read_text(errors="replace")
            found = [float(value) for value in (ANALYSIS.findall(text) if log.name == "run.log" else COMMAND.findall(text))]
            if log.name in ("run.log", "command.log"):
                runs[bench.name] += 1
                if not found:
                    untimed.add(bench.name)
                seconds[bench.name] += sum(found)
    print(f"{'bench':<10} {'runs':>5} {'CPU min':>9}")
    for name in sorted(runs):
        print(f"{name:<10} {runs[name]:>5} {seconds[name] / 60:>9.2f}" + ("   (some runs not timed)" if name in untimed else ""))
    print(f"{'total':<10} {sum(runs.values()):>5} {sum(seconds.values()) / 60:>9.2f}")
    return 1 if untimed or not runs else 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1]).parent if sys.argv[1].endswith(".json") else sys.argv[1]))
