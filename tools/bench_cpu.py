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

With `budget`, the totals of every configuration's run are set against CI's
budget: the CPU tally, the serial part (set-up, build and tests, plus the
longest single run, which spreads over no cores) and the wall time.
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


def longest(folders):
    """Seconds and name of the longest single run among (name, run folder) pairs."""
    best = (0.0, "")
    for name, run in folders:
        value, _ = run_seconds(run)
        if value is not None and value > best[0]:
            best = (value, f"{name}/{run.name}")
    return best


def table(title, seconds, runs, kinds):
    print(f"{title:<16} {'runs':>5} {'minutes':>9}  source")
    for name in sorted(runs):
        print(f"{name:<16} {runs[name]:>5} {seconds[name] / 60:>9.2f}  {', '.join(sorted(kinds[name]))}")
    print(f"{'total':<16} {sum(runs.values()):>5} {sum(seconds.values()) / 60:>9.2f}")


def bench_runs(folder):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise LookupError(f"no runs under {spec}")
    benches = [(bench.name, run) for bench in sorted(path for path in spec.iterdir() if path.is_dir())
               for run in sorted(path for path in bench.iterdir() if path.is_dir())]
    if not benches:
        raise LookupError(f"no run folders under {spec}")
    return benches


def fault_runs(folder):
    """Every folder below faults/NAME that holds a bench's log is one run of
    the planted copy; the log in faults/NAME itself is signoff's own."""
    faults = Path(folder) / "faults"
    if not faults.is_dir():
        return []
    return [(fault.name, log.parent) for fault in sorted(path for path in faults.glob("*") if path.is_dir())
            for log in sorted(fault.rglob("*.log"))
            if log.name in ("run.log", "command.log") and log.parent != fault]


def main(folder):
    try:
        benches = bench_runs(folder)
    except LookupError as error:
        print(f"bench_cpu: {error}")
        return 1
    seconds, runs, kinds = tally(benches)
    print("Bench time: CPU where the run reports it (cpu), else the elapsed time of its runs (elapsed).")
    table("bench", seconds, runs, kinds)

    planted = fault_runs(folder)
    if planted:
        fault_seconds, fault_counts, fault_kinds = tally(planted)
        print()
        table("fault", fault_seconds, fault_counts, fault_kinds)
        print(f"{'whole':<16} {sum(runs.values()) + sum(fault_counts.values()):>5} "
              f"{(sum(seconds.values()) + sum(fault_seconds.values())) / 60:>9.2f}")
    return 0


# -----------------------------------------------------------------------------
# CI's budget
# -----------------------------------------------------------------------------
CPU_LIMIT_MIN    = 200
SERIAL_LIMIT_MIN = 15
WALL_LIMIT_MIN   = 60


def budget(folders, setup_s, wall_s):
    """CPU tally, longest single run and serial part, in minutes, over the
    runs of every configuration's folder."""
    everything = []
    for folder in folders:
        everything += bench_runs(folder) + fault_runs(folder)
    seconds, _, _ = tally(everything)
    run_s, run_name = longest(everything)
    return {"cpu_min": sum(seconds.values()) / 60, "longest_min": run_s / 60, "longest_run": run_name,
            "setup_min": setup_s / 60, "serial_min": (setup_s + run_s) / 60, "wall_min": wall_s / 60}


def show_budget(figures, cores, host_speed):
    def verdict(value, limit):
        return "within" if value <= limit else "OVER"

    print(f"CI budget on this host ({cores} cores), as measured in this run:")
    print(f"  cpu_tally_min  = {figures['cpu_min']:.2f}   at most {CPU_LIMIT_MIN}: "
          f"{verdict(figures['cpu_min'], CPU_LIMIT_MIN)}")
    print(f"  serial_min     = {figures['serial_min']:.2f}   at most {SERIAL_LIMIT_MIN}: "
          f"{verdict(figures['serial_min'], SERIAL_LIMIT_MIN)} (set-up, build and tests "
          f"{figures['setup_min']:.2f}, longest run {figures['longest_min']:.2f}, {figures['longest_run']})")
    wall_note = "" if cores == 8 else f" (the limit is set for 8 cores; this host has {cores})"
    print(f"  wall_min       = {figures['wall_min']:.2f}   at most {WALL_LIMIT_MIN}: "
          f"{verdict(figures['wall_min'], WALL_LIMIT_MIN)}{wall_note}")
    print(f"  host_speed_cpu_s = {host_speed} (compares hosts, gates nothing)")


def budget_main(arguments):
    import argparse
    parser = argparse.ArgumentParser(prog="bench_cpu.py budget")
    parser.add_argument("--setup-s", type=float, required=True)
    parser.add_argument("--wall-s", type=float, required=True)
    parser.add_argument("--cores", type=int, required=True)
    parser.add_argument("--host-speed", default="not measured")
    parser.add_argument("reports", nargs="+")
    args = parser.parse_args(arguments)
    folders = [Path(path).parent if path.endswith(".json") else Path(path) for path in args.reports]
    try:
        figures = budget(folders, args.setup_s, args.wall_s)
    except LookupError as error:
        print(f"bench_cpu: {error}")
        return 1
    show_budget(figures, args.cores, args.host_speed)
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "budget":
        sys.exit(budget_main(sys.argv[2:]))
    sys.exit(main(Path(sys.argv[1]).parent if sys.argv[1].endswith(".json") else sys.argv[1]))
