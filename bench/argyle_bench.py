#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# argyle_bench.py   block measurements and the closed loop at one corner
# -----------------------------------------------------------------------------
"""Run as a signoff command bench: `argyle_bench.py loop`.

The corner's models come from $SIGNOFF_HEADER and the leaves from
$SIGNOFF_NETLIST. Outside signoff the same files are named with --header and
--netlist, and --fixtures swaps named leaves for bench/fixtures/behavioural.spice.
"""
import argparse
import bisect
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import phase_error as pe

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "spice" / "argyle_core.spice"
FIXTURES = ROOT / "bench" / "fixtures" / "behavioural.spice"
LEAVES = ["refrx", "pfd", "lockwin", "cp", "lpf", "vbias", "ring", "modechk", "restore", "div", "obuf", "dcd"]

# -----------------------------------------------------------------------------
# Loop settings
# -----------------------------------------------------------------------------
F_REF        = 50e6
RATIO        = 16
F_TARGET     = RATIO * F_REF
VCTRL_MID    = 0.85
VCTRL_STEP   = 0.2
PHASE_STEP   = 1e-9
FC_TARGET    = 2.0e6
R_FILTER     = 18e3
ICP_UNIT     = 5e-6
TRIM_MID     = 16
OPEN_CYCLES  = 6
LOOP_CYCLES  = 55
STEP_MAX     = 25e-12
CLOCK_LOAD   = "200f"
DIVIDER_LOAD = "10f"
SETTLE       = 100e-9


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Decks and runs
# -----------------------------------------------------------------------------
def bits(name, value, width, vdd):
    return "\n".join(f"V{name}{index} {name}{index} 0 {vdd if value >> index & 1 else 0}" for index in range(width))


def without(text, names):
    """The netlist with the named subcircuits taken out."""
    for name in names:
        text = re.sub(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n?", "", text)
    return text


def subckt_nodes(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    ports = match[1].replace("\n+", " ").split()
    nodes = set()
    for line in match[2].replace("\n+", " ").splitlines():
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] in "XxMm":
            nodes.update(words[1:-1])
        elif words[0][0] in "RrCc":
            nodes.update(words[1:3])
    return ports, sorted(nodes - set(ports) - {"0"})


class Runner:
    def __init__(self, header, netlist, folder, fixtures):
        self.header, self.folder = header, folder
        cells = Path(netlist).read_text()
        if fixtures:
            others = set(LEAVES) - set(fixtures)
            cells = without(cells, fixtures) + "\n" + without(FIXTURES.read_text(), others)
        (folder / ".spiceinit").write_text((ROOT / ".spiceinit").read_text())
        self.cells = folder / "loop_cells.spice"
        self.cells.write_text(cells)
        self.cell_text = cells
        self.cpu = 0.0

    def run(self, name, body):
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"argyle loop bench: {name}\n.include {self.header}\n.include {self.cells}\n{body}\n.end\n")
        log = self.folder / f"{name}.log"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        log.write_text(done.stdout + done.stderr)
        text = done.stdout + done.stderr
        if done.returncode != 0 or re.search(r"(?im)^\s*error\b|simulation\(s\) aborted|timestep too small", text):
            raise BenchError(f"ngspice failed in {name}; see {log}")
        return text

    def figures(self, text, names):
        found = {}
        for name in names:
            match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
            if not match:
                raise BenchError(f"{name} was not measured")
            value = float(match[1])
            if value != value:
                raise BenchError(f"{name} is not a number")
            found[name] = value
        return found


# -----------------------------------------------------------------------------
# Block measurements at the corner
# -----------------------------------------------------------------------------
def oscillator(band, vctrl_values, vdd):
    """vbias and ring with the taps loaded as in the loop; frequency of ph0 at
    each vctrl, counted once the bias nodes have settled after release."""
    runs = []
    for index, vctrl in enumerate(vctrl_values):
        runs.append(f"""alter vctrl dc={vctrl}
tran 5p {SETTLE + 50e-9:.4e} 0 {STEP_MAX:.4e}
meas tran t_a when v(ph0)={vdd / 2} rise=1 td={SETTLE:.4e}
meas tran t_b when v(ph0)={vdd / 2} rise=9 td={SETTLE:.4e}
let f{index} = 8/(t_b - t_a)/1e6
echo "f_{index} = $&f{index}"
reset""")
    return f"""Vdd vdd 0 {vdd}
Vctrl vctrl 0 {VCTRL_MID}
{bits('band', band, 4, vdd)}
Ven ring_en 0 pwl(0 0 1n 0 1.05n {vdd})
Vrst ring_rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xvbias vdd 0 vctrl vtail vtailp vbias
xring vdd 0 vtail vtailp band0 band1 band2 band3 ring_en ring_rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ring
xmodechk vdd 0 ph0 ph5 ph4 mode_ok modechk
xrestore vdd 0 ph3 ph8 vco_div vco_out restore
Cdiv vco_div 0 {DIVIDER_LOAD}
Cout vco_out 0 {DIVIDER_LOAD}
.options method=trap
.control
{chr(10).join(runs)}
.endc"""


def pump(code, vdd):
    return f"""Vdd vdd 0 {vdd}
Vctrl vctrl 0 {VCTRL_MID}
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
{bits('icp', code, 4, vdd)}
Ven pump_en 0 {vdd}
Vmiss miss 0 0
Vpre vc_preset 0 0
xcp vdd 0 up upb dn dnb icp0 icp1 icp2 icp3 pump_en miss vc_preset vctrl cp
.control
op
let icp_up = i(vctrl)*1e6
echo "icp_up = $&icp_up"
alter vup dc=0
alter vupb dc={vdd}
alter vdn dc={vdd}
alter vdnb dc=0
op
let icp_dn = -i(vctrl)*1e6
echo "icp_dn = $&icp_dn"
.endc"""


def choose_band(runner, vdd):
    """The band whose mid-window frequency lies nearest the target, by bisection."""
    low, high, seen = 0, 15, {}

    def frequency(band):
        if band not in seen:
            text = runner.run(f"band{band}", oscillator(band, [VCTRL_MID], vdd))
            seen[band] = runner.figures(text, ["f_0"])["f_0"] * 1e6
        return seen[band]

    falling = frequency(0) > frequency(15)
    while high - low > 1:
        middle = (low + high) // 2
        if (frequency(middle) > F_TARGET) == falling:
            low = middle
        else:
            high = middle
    band = min((low, high), key=lambda candidate: abs(frequency(candidate) - F_TARGET))
    return band, frequency(band)


# -----------------------------------------------------------------------------
# Closed loop
# -----------------------------------------------------------------------------
def loop_deck(vdd, band, code, vctrl, lpf_nodes, ref_edges, pump_on, stop, save):
    ics = " ".join(f"v(xcore.xlpf.{node})={vctrl:.4f}" for node in lpf_nodes)
    return f"""Vdd vdd 0 {vdd}
Vref ref_src 0 pwl({reference_wave(ref_edges, stop, vdd)})
Rref ref_src ref_in 50
{bits('ratio', RATIO, 5, vdd)}
{bits('band', band, 4, vdd)}
{bits('icp', code, 4, vdd)}
{bits('trim', TRIM_MID, 6, vdd)}
Vpump pump_en 0 pwl(0 0 {pump_on:.4e} 0 {pump_on + 100e-12:.4e} {vdd})
Vpreset vc_preset 0 0
Ven ring_en 0 pwl(0 0 2n 0 2.05n {vdd})
Vrst ring_rst 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
Varm miss_arm 0 0
Vswap swap 0 0
xcore vdd 0 ref_in ratio0 ratio1 ratio2 ratio3 ratio4 band0 band1 band2 band3
+ icp0 icp1 icp2 icp3 trim0 trim1 trim2 trim3 trim4 trim5 pump_en vc_preset ring_en ring_rst miss_arm swap
+ clk_out fb early late miss mode_ok dcd_out vctrl argyle_core
Cload clk_out 0 {CLOCK_LOAD}
.ic v(vctrl)={vctrl:.4f} {ics}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 5p {stop:.4e} 0 {STEP_MAX:.4e}
wrdata {save} v(xcore.ref_clk) v(fb) v(vctrl) i(vdd) v(mode_ok)
.endc"""


def reference_wave(edges, stop, vdd, rise=200e-12):
    """PWL points of a clock whose rising edges start at the given times. A
    pulse is cut short where the next edge follows within half a period."""
    points, half = ["0 0"], 1 / F_REF / 2
    for edge, following in zip(edges, edges[1:] + [edges[-1] + 2 * half]):
        width = min(half, (following - edge) / 2)
        if edge + width + rise > stop:
            break
        points += [f"{edge:.5e} 0", f"{edge + rise:.5e} {vdd}", f"{edge + width:.5e} {vdd}", f"{edge + width + rise:.5e} 0"]
    return " ".join(points)


def read_columns(path):
    rows = [line.split() for line in Path(path).read_text().splitlines()]
    if len(rows) < 3:
        raise BenchError(f"{path} holds no waveform")
    head, body = rows[0], rows[1:]
    try:
        columns = list(zip(*[[float(word) for word in row] for row in body]))
    except ValueError as error:
        raise BenchError(f"{path}: unparsed line ({error})") from None
    if len(columns) != len(head):
        raise BenchError(f"{path}: {len(head)} names against {len(columns)} columns")
    return dict(zip(head, columns))


def loop(args):
    vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd))
    folder = Path(os.environ.get("SIGNOFF_DIR", args.dir)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER", args.header)
    netlist = os.environ.get("SIGNOFF_NETLIST", args.netlist)
    if not header or not netlist:
        raise BenchError("no header or netlist: run under signoff or give --header and --netlist")
    runner = Runner(header, netlist, folder, [name for name in args.fixtures.split(",") if name])
    core = CORE.read_text()
    (folder / "argyle_core.spice").write_text(core)
    with open(runner.cells, "a") as cells:
        cells.write("\n" + core)

    # band and gain at the corner
    band, f_mid = choose_band(runner, vdd)
    text = runner.run("gain", oscillator(band, [VCTRL_MID - VCTRL_STEP, VCTRL_MID + VCTRL_STEP], vdd))
    found = runner.figures(text, ["f_0", "f_1"])
    kvco = (found["f_1"] - found["f_0"]) * 1e6 / (2 * VCTRL_STEP)
    if kvco <= 0:
        raise BenchError(f"oscillator gain {kvco:.3g} Hz/V is not positive")
    vctrl = VCTRL_MID + (F_TARGET - f_mid) / kvco

    # one Newton step on the measured curve, since the secant gain misses its bend
    found = runner.figures(runner.run("preset", oscillator(band, [vctrl], vdd)), ["f_0"])
    vctrl += (F_TARGET - found["f_0"] * 1e6) / kvco

    # pump code for the target bandwidth, then its measured current
    wanted = 2 * math.pi * RATIO * FC_TARGET / (R_FILTER * kvco)
    code = max(0, min(15, round(wanted / ICP_UNIT - 1)))
    found = runner.figures(runner.run("pump", pump(code, vdd)), ["icp_up", "icp_dn"])
    icp = (found["icp_up"] + found["icp_dn"]) / 2 * 1e-6
    fc = icp * R_FILTER * kvco / (2 * math.pi * RATIO)

    # open loop: where the feedback edges fall, and the receiver's delay
    _, lpf_nodes = subckt_nodes(runner.cell_text, "lpf")
    period = 1 / F_REF
    probe, stop = folder / "open.txt", (OPEN_CYCLES + 1) * period
    first = 5e-9
    runner.run("open", loop_deck(vdd, band, code, vctrl, lpf_nodes, [first + index * period for index in range(OPEN_CYCLES + 1)], stop, stop, probe))
    columns = read_columns(probe)
    feedback = pe.rising_edges(list(columns["time"]), list(columns["v(fb)"]), vdd / 2)
    received = pe.rising_edges(list(columns["time"]), list(columns["v(xcore.ref_clk)"]), vdd / 2)
    if not received:
        raise BenchError("no reference edge reached the detector in the open-loop run")
    receiver = received[0] - first
    late = [edge for edge in feedback if edge > OPEN_CYCLES * period * 0.6]
    if not late:
        raise BenchError("no feedback edge in the open-loop run")

    # Reference edges lead every feedback edge by the phase step. Where a
    # feedback edge came before the first of them, one more reference edge
    # follows it, so that the detector pairs each edge with its own.
    target = late[0]
    reference = target - PHASE_STEP - receiver
    count = int((reference - 2e-9) / period)
    edges = [reference - index * period for index in range(count, 0, -1)]
    edges += [reference + index * period for index in range(LOOP_CYCLES + 1)]
    early = [edge for edge in feedback if edge < edges[0] + receiver]
    if early and early[-1] + 2e-9 - receiver < edges[0] - 4e-9:
        edges.insert(0, early[-1] + 2e-9 - receiver)
    pump_on = reference - 5e-9

    # closed loop from a 1 ns phase error
    save = folder / "loop.txt"
    stop = target + LOOP_CYCLES * period
    runner.run("closed", loop_deck(vdd, band, code, vctrl, lpf_nodes, edges, pump_on, stop, save))
    columns = read_columns(save)
    times = list(columns["time"])
    ref_edges = pe.rising_edges(times, list(columns["v(xcore.ref_clk)"]), vdd / 2)
    fb_edges = pe.rising_edges(times, list(columns["v(fb)"]), vdd / 2)
    cycles = [(edge, error) for edge, error in pe.cycle_errors(ref_edges, fb_edges, period) if edge > pump_on]
    verdict = pe.lock_verdict(cycles)
    first = cycles[0][1]
    settled = next((edge - cycles[0][0] for index, (edge, _) in enumerate(cycles)
                    if all(error is not None and abs(error) <= pe.LOCK_WINDOW for _, error in cycles[index:])), None)

    # power over the last 16 reference cycles
    start = ref_edges[-1] - pe.LOCK_CYCLES * period
    supply = [(time, current) for time, current in zip(times, columns["i(vdd)"]) if time >= start]
    energy = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(supply, supply[1:]))
    power = -energy / (supply[-1][0] - supply[0][0]) * vdd

    figures = {
        "locked": verdict["locked"],
        "phase_error_ps": verdict["final_error"] * 1e12 if verdict["final_error"] is not None else float("nan"),
        "worst_last_ps": verdict["worst_error"] * 1e12 if verdict["worst_error"] is not None else float("nan"),
        "initial_error_ps": first * 1e12 if first is not None else float("nan"),
        "slips": verdict["slips"],
        "settle_us": settled * 1e6 if settled is not None else float("nan"),
        "power_mw": power * 1e3,
        "band": band,
        "f_mid_mhz": f_mid / 1e6,
        "kvco_mhz_per_v": kvco / 1e6,
        "vctrl_preset_v": vctrl,
        "icp_code": code,
        "icp_ua": icp * 1e6,
        "fc_mhz": fc / 1e6,
        "vctrl_final_v": columns["v(vctrl)"][bisect.bisect(times, ref_edges[-1]) - 1],
        "cpu_s": runner.cpu,
    }
    (folder / "loop.json").write_text(json.dumps({"pump_on": pump_on, "figures": figures}, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop"])
    parser.add_argument("--header", default="")
    parser.add_argument("--netlist", default="")
    parser.add_argument("--dir", default="build/loop")
    parser.add_argument("--vdd", default="1.8")
    parser.add_argument("--fixtures", default="", help="leaves to take from the behavioural fixtures")
    args = parser.parse_args()
    try:
        loop(args)
    except (BenchError, pe.MeasureError) as error:
        print(f"argyle_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
