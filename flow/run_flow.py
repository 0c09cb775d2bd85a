#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run_flow.py   stock OpenROAD flow of the logic, sky130hd
# -----------------------------------------------------------------------------
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
DESIGN = "argyle_logic"
PLATFORM = "sky130hd"
VARIANT = "base"
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_LIB = "sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST_LIB = "sky130_fd_sc_hd__ff_n40C_1v95.lib"
SIGNOFF_SDC = Path("/opt/signoff/sdc.tcl")
CORNERS = ("slow", "fast")
CLOCKS = ("ref_clk", "fb")

PATH_LINE = re.compile(r"^path (\w+) (\w+) (setup|hold) (-?\d+\.\d+) (\S+) (\S+)$", re.M)
WORST_LINE = re.compile(r"^worst (\w+) (setup|hold) (-?\d+\.\d+)$", re.M)
CELL_LINE = re.compile(r"^cells (\w+) (\d+) (\d+\.\d+)$", re.M)
DIE_LINE = re.compile(r"^die (\d+\.\d+) (\d+\.\d+)$", re.M)
UNCONSTRAINED_LINE = re.compile(r"^unconstrained (\d+)$", re.M)
ROUTE_LINE = re.compile(r"Number of violations = (\d+)")
ANTENNA_LINE = re.compile(r"Found (\d+) net violations")


def fail(message):
    print(f"flow error: {message}", file=sys.stderr)
    sys.exit(1)


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def single(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        fail(f"expected one {what} line, found {len(found)}")
    return found[0]


def tools():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    flow_home, pdk_root = Path(os.environ["FLOW_HOME"]), Path(os.environ["PDK_ROOT"])
    if not (flow_home / "platforms" / PLATFORM / "config.mk").is_file():
        fail(f"FLOW_HOME holds no {PLATFORM} platform")
    for tool in ("make", "yosys", "openroad"):
        if not shutil.which(tool):
            fail(f"{tool} not found")
    libraries = {}
    for corner, name in (("slow", SLOW_LIB), ("fast", FAST_LIB)):
        path = pdk_root / LIBRARY / name
        if not path.is_file():
            fail(f"missing {path}")
        libraries[corner] = path
    if not SIGNOFF_SDC.is_file():
        fail(f"missing {SIGNOFF_SDC}, which the SDC sources")
    if not sorted((ROOT / "rtl").glob("*.sv")):
        fail("no sources in rtl/")
    return flow_home, libraries


def run(command, log, **options):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, text=True, **options)
    if result.returncode != 0:
        sys.stderr.write("".join(open(log).readlines()[-40:]))
        fail(f"{command[0]} failed (exit {result.returncode}), log in {log}")
    return open(log).read()


def main():
    flow_home, libraries = tools()
    cores = os.environ.get("NUM_CORES", "2")

    # fresh work area
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT

    # synthesis to the final report
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={cores}", str(logs / "6_report.log")]
    run(make, work / "flow.log")
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"the flow left no {name}")

    # routing
    route_log = (logs / "5_2_route.log").read_text()
    counts = ROUTE_LINE.findall(route_log)
    if not counts:
        fail("no violation count in the detailed routing log")
    route_violations = int(counts[-1])
    metrics = json.loads((logs / "5_2_route.json").read_text())
    if metrics.get("detailedroute__route__drc_errors") != route_violations:
        fail("the detailed router's log and metrics disagree on its violations")
    antennas = ANTENNA_LINE.findall(route_log)
    if not antennas:
        fail("no antenna check in the detailed routing log")

    # timing and cells
    environment = dict(os.environ, ARGYLE_RESULTS=str(results), ARGYLE_SDC=str(FLOW / "constraint.sdc"),
                       ARGYLE_SLOW_LIB=str(libraries["slow"]), ARGYLE_FAST_LIB=str(libraries["fast"]))
    report = run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "report.tcl")],
                 work / "report.log", env=environment, cwd=work)
    if "report finished" not in report:
        fail("the timing report did not finish")

    paths = {(corner, clock, check): (float(slack), start, end)
             for corner, clock, check, slack, start, end in PATH_LINE.findall(report)}
    if len(paths) != len(CORNERS) * len(CLOCKS) * 2:
        fail(f"expected {len(CORNERS) * len(CLOCKS) * 2} path lines, found {len(paths)}")
    worst = {(corner, check): float(slack) for corner, check, slack in WORST_LINE.findall(report)}
    if len(worst) != len(CORNERS) * 2:
        fail("missing worst-slack lines")
    cells = {kind: (int(count), float(area)) for kind, count, area in CELL_LINE.findall(report)}
    if set(cells) != {"flop", "combinational", "clock", "tap", "fill"}:
        fail("missing cell counts")
    width, height = (float(value) for value in single(DIE_LINE, report, "die"))
    unconstrained = int(single(UNCONSTRAINED_LINE, report, "unconstrained endpoint"))

    # worst paths
    for (corner, clock, check), (slack, start, end) in sorted(paths.items()):
        print(f"{corner} {clock} {check}: slack {slack:.3f} ns from {start} to {end}")

    # figures
    logic = ("flop", "combinational", "clock")
    print(f"setup_slack_ns = {min(worst[corner, 'setup'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(worst[corner, 'hold'] for corner in CORNERS):.4f}")
    print(f"route_violations = {route_violations}")
    print(f"antenna_violations = {int(antennas[-1])}")
    print(f"unconstrained_endpoints = {unconstrained}")
    for (corner, clock, check), (slack, _, _) in sorted(paths.items()):
        print(f"{check}_slack_{corner}_{clock}_ns = {slack:.4f}")
    print(f"area_um2 = {sum(cells[kind][1] for kind in logic):.1f}")
    print(f"die_area_um2 = {width * height:.1f}")
    print(f"cell_count = {sum(cells[kind][0] for kind in logic)}")
    for kind in logic + ("tap",):
        print(f"{kind}_cells = {cells[kind][0]}")
    print(f"cpu_s = {cpu_seconds():.2f}")


if __name__ == "__main__":
    main()
