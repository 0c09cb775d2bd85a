#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# bench_cpu.py   run time of each bench in a signoff run
# -----------------------------------------------------------------------------
"""Tally the runs of each bench under build/signoff/NAME/spec.

Each deck bench ends by printing the kernel's line for its ngspice process
(/proc/PID/stat), whose user and system times are that run's CPU time. The
command benches that run ngspice or the model measure their children's CPU
time and print it as cpu_s. A run with neither, such as the Icarus and
Verilator benches, is counted by its elapsed time, from the first file of its
folder to the last write, and is marked so.
"""
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

COMMAND_CPU = re.compile(r"(?m)^cpu_s = ([0-9.eE+-]+)")
# /proc/PID/stat: pid (comm) state, then ten fields, then utime and stime in ticks
DECK_CPU = re.compile(r"(?m)^\d+ \(ngspice\) \S+(?: -?\d+){10} (\d+) (\d+) ")
TICKS = os.sysconf("SC_CLK_TCK")


def run_seconds(folder):
    files = [path for path in folder.rglob("*") if path.is_file()]
    if not files:
        return None, "empty"
    log = folder / "command.log"
    if log.is_file() and (found := COMMAND_CPU.findall(log.read_text(errors="replace"))):
        return float(found[-1]), "cpu"
    log = folder / "run.log"
    if log.is_file() and (found := DECK_CPU.findall(log.read_text(errors="replace"))):
        return sum(int(user) + int(system) for user, system in found) / TICKS, "cpu"
    times = [path.stat().st_mtime for path in files]
    return max(times) - min(times), "elapsed"


def tally(folders):
    """Seconds, run count and sources for each name, from (name, run folder) pairs."""
    seconds, runs, kinds = defaultdict(float), defaultdict(int), defaultdict(set)
    for name, run in folders:
        value, kind = run_seconds(run)
        if value is None:
            continue
        seconds[name] += value
        runs[name] += 1
        kinds[name].add(kind)
    return seconds, runs, kinds


def table(title, seconds, runs, kinds):
    print(f"{title:<16} {'runs':>5} {'minutes':>9}  source")
    for name in sorted(runs):
        print(f"{name:<16} {runs[name]:>5} {seconds[name] / 60:>9.2f}  {', '.join(sorted(kinds[name]))}")
    print(f"{'total':<16} {sum(runs.values()):>5} {sum(seconds.values()) / 60:>9.2f}")


def main(folder):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        print(f"bench_cpu: no runs under {spec}")
        return 1
    benches = [(bench.name, run) for bench in sorted(path for path in spec.iterdir() if path.is_dir())
               for run in sorted(path for path in bench.iterdir() if path.is_dir())]
    seconds, runs, kinds = tally(benches)
    if not runs:
        print(f"bench_cpu: no run folders under {spec}")
        return 1
    print("Bench time: CPU where the run reports it (cpu), else the elapsed time of its runs (elapsed).")
    table("bench", seconds, runs, kinds)

    # every folder below faults/NAME that holds a bench's log is one run of the
    # planted copy; the log in faults/NAME itself is signoff's own
    faults = Path(folder) / "faults"
    planted = [(fault.name, log.parent) for fault in sorted(path for path in faults.glob("*") if path.is_dir())
               for log in sorted(fault.rglob("*.log"))
               if log.name in ("run.log", "command.log") and log.parent != fault] if faults.is_dir() else []
    if planted:
        fault_seconds, fault_runs, fault_kinds = tally(planted)
        print()
        table("fault", fault_seconds, fault_runs, fault_kinds)
        print(f"{'whole':<16} {sum(runs.values()) + sum(fault_runs.values()):>5} "
              f"{(sum(seconds.values()) + sum(fault_seconds.values())) / 60:>9.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1]).parent if sys.argv[1].endswith(".json") else sys.argv[1]))
