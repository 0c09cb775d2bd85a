#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# argyle_bench.py   block measurements, loop model and the closed loop
# -----------------------------------------------------------------------------
"""Run by signoff as the command benches `argyle_bench.py model` and
`argyle_bench.py loop`, with the corner's models in $SIGNOFF_HEADER and the
leaves in $SIGNOFF_NETLIST. Outside signoff the same files are named with
--header and --netlist."""
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

import jitter
import loop_analysis as la
import phase_error as pe

ROOT       = Path(__file__).resolve().parents[1]
CORE       = ROOT / "spice" / "argyle_core.spice"
FIXTURE    = ROOT / "bench" / "fixtures" / "oscillator.spice"
PUMP_TABLE = ROOT / "rtl" / "pump_table.svh"
MODEL      = ROOT / "build" / "model" / "argyle_model"

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------
F_REF          = la.F_REF
PERIOD         = 1 / F_REF
CONTROL_POINTS = [0.45, 0.65, 0.85, 1.05, 1.25]
VCTRL_MID      = 0.85
LOCK_RATIO     = 16
TRIM_MID       = 16

RELEASE        = 1e-9
FIRST_COUNT    = 201e-9
POINT_SETTLE   = 3e-9
POINT_COUNT    = [10e-9, 7e-9, 5.5e-9, 4.5e-9, 4.5e-9]
LEVEL_SETTLE   = 40e-9
TUNING_SETTLE  = 20e-9
REACH_SHARE    = 0.5
REACH_STEP     = 0.05
STEP_BAND      = 8
STEP_SIZE      = 0.04
STEP_SETTLE    = 120e-9
STEP_WATCH     = 40e-9
SEARCH_COUNT   = 5.5e-9
RING_STEP      = 25e-12
TUNING_STEP    = 100e-12
TUNING_TRTOL   = 1
EDGE           = 50e-12

CLOCK_LOAD     = "200f"
DIV_INPUT      = "4f"
OBUF_INPUT     = "6f"
PFD_INPUT      = "4f"

WINDOW_OFFSETS = [60e-12 + 30e-12 * index for index in range(14)]
WINDOW_SKEW    = 150e-12
WINDOW_PERIOD  = 4e-9
MISS_CYCLES    = 4
MISS_WITHHELD  = 2
MISS_FB_HIGH   = 1.25e-9
MISS_MID_FALL  = 0.15e-9
SPUR_OFFSET    = 40e-12
LOCK_OFFSETS   = [-120e-12, -75e-12, -30e-12, 15e-12, 60e-12]
LOCK_WIDE      = 1e-9
PACE_LEAD      = 50e-12
MISS_SETTLE    = (2.5e-9, 0.6e-9)

SETTLE_MAX     = 120
SETTLE_BATCH   = 4
SETTLE_ERROR   = 1e-9
SETTLE_STEP    = 100e-12
SMALL_STEP     = 50e-12
SMALL_CYCLES   = 20
SMALL_TSTEP    = 10e-12
TRAN_CYCLES    = 10
TRAN_ERROR     = 300e-12
OPEN_SETTLED   = 25e-9
OPEN_PAUSE     = 40e-9


# -----------------------------------------------------------------------------
# Mismatch allowances
# -----------------------------------------------------------------------------
# The model bench measures the nominal window and offset. The withheld-edge
# cases narrow both window sides and move the offset late by these amounts,
# and the frequency-step cases widen both sides. Each is the whole spread over
# the pfdcp bench's 8 mismatch samples at the pump table's lowest and highest
# codes, 2 and 5, on the detector with the early dn cut, so it bounds any
# sample's distance from the nominal figure: narrowing from the smaller side,
# widening from the larger side, offset from the static phase error. A corner
# not listed takes the largest.
ALLOWANCES = {
    #            narrow    widen     offset (ps)
    "tt":      (29.68,    29.63,    96.72),   # 237.6-267.3, 257.9-287.5, -41.3 to +55.4
    "ss_hot":  (50.42,    46.11,   141.31),   # 329.2-379.7, 356.8-402.9, -72.6 to +68.7
    "ff_cold": (18.59,    23.65,    56.89),   # 190.2-208.8, 198.3-222.0, -30.5 to +26.4
}


def allowances(corner):
    if corner in ALLOWANCES:
        return ALLOWANCES[corner]
    return tuple(max(row[column] for row in ALLOWANCES.values()) for column in range(3))


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Netlist and runs
# -----------------------------------------------------------------------------
def subckt(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return match[1].replace("\n+", " ").split(), match[2]


def instance(name, cell, ports, nodes):
    """An instance line with every port mapped, a port missing from nodes
    keeping its own name."""
    return f"{name} " + " ".join(nodes.get(port, port) for port in ports) + f" {cell}"


def levels(prefix, value, width, vdd):
    return "\n".join(f"V{prefix}{index} {prefix}{index} 0 {vdd if value >> index & 1 else 0}" for index in range(width))


class Runner:
    def __init__(self, header, netlist, folder):
        self.header, self.folder = header, folder
        text = Path(netlist).read_text()
        self.cells = folder / "bench_cells.spice"
        self.cells.write_text(text + "\n" + CORE.read_text() + "\n" + FIXTURE.read_text())
        self.text = text
        (folder / ".spiceinit").write_text((ROOT / ".spiceinit").read_text())
        self.runs = {}
        self.ports = {name: subckt(text, name)[0] for name in ("cp", "lpf", "pfd", "lockwin", "refrx", "div", "obuf",
                                                              "restore", "ring", "vbias", "modechk", "dcd")}
        self.code_bits = sorted((port for port in self.ports["cp"] if re.fullmatch(r"icp\d+", port)),
                                key=lambda port: int(port[3:]))
        if [int(port[3:]) for port in self.code_bits] != list(range(len(self.code_bits))) or not self.code_bits:
            raise BenchError(f"cp code ports {self.code_bits} are not icp0 upwards")
        self.core_ports = subckt(CORE.read_text(), "argyle_core")[0]

    def run(self, name, body, may_fail=None):
        """may_fail: a pattern of ngspice error lines that the deck's own
        control script handles, such as a measure that may find no edge."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"argyle bench: {name}\n.include {self.header}\n.include {self.cells}\n{body}\n.end\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.runs[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        text = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(text)
        checked = re.sub(may_fail, "", text) if may_fail else text
        if done.returncode != 0 or re.search(r"(?im)^\s*error\b|simulation\(s\) aborted|timestep too small", checked):
            raise BenchError(f"ngspice failed in {name}; see {name}.log")
        return text

    def cpu_figures(self):
        """CPU seconds of each simulator run, and of the whole bench with the
        script itself and every child it waited for."""
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        total = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
        return {**{f"cpu_{name}_s": seconds for name, seconds in self.runs.items()}, "cpu_s": total}

    def figures(self, text, names):
        found = {}
        for name in names:
            match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
            if not match:
                raise BenchError(f"{name} was not measured")
            try:
                value = float(match[1])
            except ValueError:
                raise BenchError(f"{name} = {match[1]} is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{name} is not a number")
            found[name] = value
        return found


def read_columns(path):
    rows = [line.split() for line in Path(path).read_text().splitlines()]
    if len(rows) < 3:
        raise BenchError(f"{path} holds no waveform")
    head, body = rows[0], rows[1:]
    try:
        data = np.array([[float(word) for word in row] for row in body])
    except ValueError as error:
        raise BenchError(f"{path}: unparsed line ({error})") from None
    if data.shape[1] != len(head) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: {len(head)} names against {data.shape[1]} columns, or a value not a number")
    return {name: data[:, index] for index, name in enumerate(head)}


def edges(columns, name, vdd, falling=False):
    values = columns[name]
    return pe.rising_edges(list(columns["time"]), list(vdd - values if falling else values), vdd / 2)


def pwl(changes, vdd=None, edge=EDGE):
    """PWL text from (time, level) changes; the first sets the level at 0."""
    points = [f"0 {changes[0][1]:.6g}"]
    level = changes[0][1]
    for moment, new in changes[1:]:
        if new == level:
            continue
        points += [f"{moment:.6e} {level:.6g}", f"{moment + edge:.6e} {new:.6g}"]
        level = new
    return "pwl(" + " ".join(points) + ")"


def clock(edges_at, vdd, width, rise):
    """A pulse is cut short where the next edge follows within twice its width."""
    points = ["0 0"]
    for edge, following in zip(edges_at, list(edges_at[1:]) + [math.inf]):
        high = min(width, (following - edge) / 2 - rise)
        points += [f"{edge:.6e} 0", f"{edge + rise:.6e} {vdd}", f"{edge + high:.6e} {vdd}",
                   f"{edge + high + rise:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


SAVE = """set wr_singlescale
set wr_vecnames
option numdgt=9"""


# -----------------------------------------------------------------------------
# Oscillator: tuning curves and bias poles
# -----------------------------------------------------------------------------
def tuning_schedule(reach):
    """Band and vctrl changes in time, and the counting window of each point.
    The bias step comes first, where the ring is still settling its plates,
    which move its frequency far slower than the bias poles. A level change
    waits TUNING_SETTLE, some twelve time constants of the slowest bias pole
    measured (ss_hot). The last level is the pump's reach above the window,
    which the loop analysis leaves out."""
    changes = [(0.0, VCTRL_MID - STEP_SIZE / 2, STEP_BAND)]
    step_time = RELEASE + STEP_SETTLE
    changes.append((step_time, VCTRL_MID + STEP_SIZE / 2, STEP_BAND))
    moment = step_time + STEP_WATCH
    windows = {}
    for index, vctrl in enumerate(CONTROL_POINTS + [reach]):
        order = range(la.BANDS) if index % 2 == 0 else reversed(range(la.BANDS))
        for position, band in enumerate(order):
            changes.append((moment, vctrl, band))
            if position == 0:
                moment = max(moment + TUNING_SETTLE, FIRST_COUNT if index == 0 else 0.0)
            # faster bands need fewer nanoseconds for a whole period on every tap
            count = POINT_COUNT[min(index, len(POINT_COUNT) - 1)] * (0.4 + 0.6 * band / (la.BANDS - 1))
            windows[(band, index)] = (moment + POINT_SETTLE, moment + POINT_SETTLE + count)
            moment += POINT_SETTLE + count
    return changes, windows, step_time, moment


def released_ring(runner, vdd):
    """Bias and ring released from the snapshot, taps loaded as in the core."""
    return f"""Ven ring_en 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + EDGE:.4e} {vdd})
Vrst ring_rst 0 pwl(0 {vdd} {RELEASE:.4e} {vdd} {RELEASE + EDGE:.4e} 0)
{instance('xvbias', 'vbias', runner.ports['vbias'], {'vss': '0'})}
{instance('xring', 'ring', runner.ports['ring'], {'vss': '0'})}
{instance('xmodechk', 'modechk', runner.ports['modechk'], {'vss': '0', 'tclk': 'ph0', 'ta': 'ph5', 'tb': 'ph4'})}
{instance('xrestore', 'restore', runner.ports['restore'], {'vss': '0', 'ph_a': 'ph3', 'ph_b': 'ph8'})}
Cdiv vco_div 0 {DIV_INPUT}
Cobuf vco_out 0 {OBUF_INPUT}"""


def tuning_deck(runner, vdd, changes, stop, save):
    vctrl = pwl([(moment, level) for moment, level, _ in changes])
    bits = "\n".join(f"Vband{bit} band{bit} 0 " + pwl([(moment, vdd * (band >> bit & 1)) for moment, _, band in changes])
                     for bit in range(4))
    taps = " ".join(f"v(ph{tap})" for tap in range(9))
    return f"""Vdd vdd 0 {vdd}
Vctrl vctrl 0 {vctrl}
{bits}
{released_ring(runner, vdd)}
* The truncation error sets the step, 54 to 89 a period over the bands at tt
* and ff_cold. A fixed 25 ps step gave 30 in the fastest band and 150 in the slowest.
.options method=trap klu trtol={TUNING_TRTOL}
.control
{SAVE}
save {taps}
tran 5p {stop:.5e} 0 {TUNING_STEP:.4e}
wrdata {save} {taps}
.endc"""


def measure_tuning(runner, vdd, reach):
    """The band table over the control window, each band at the pump's
    reach, and the bias poles."""
    changes, windows, step_time, stop = tuning_schedule(reach)
    save = runner.folder / "tuning.txt"
    runner.run("tuning", tuning_deck(runner, vdd, changes, stop, save))
    columns = read_columns(save)
    taps = [edges(columns, f"v(ph{tap})", vdd) for tap in range(9)]
    levels = CONTROL_POINTS + [reach]
    rows = [[0.0] * len(levels) for _ in range(la.BANDS)]
    for (band, index), (start, finish) in windows.items():
        rows[band][index] = tap_frequency(taps, start, finish, f"band {band} at {levels[index]:.3f} V")
    try:
        poles = la.fit_bias_poles(taps[0], step_time, step_time + STEP_WATCH)
    except la.AnalysisError as error:
        raise BenchError(f"bias step: {error}") from None
    window = [row[:len(CONTROL_POINTS)] for row in rows]
    return la.BandTable(CONTROL_POINTS, window), poles, [row[-1] for row in rows]


def search_deck(runner, vdd, preset, save):
    """The loop bench's tuning run. The search's bands at the preset level and
    the kept band's curve are chosen inside the run: ngspice pauses at the end
    of each count, counts ph0 and switches band and level before it resumes."""
    step_time = RELEASE + STEP_SETTLE
    high = VCTRL_MID + STEP_SIZE / 2
    target = LOCK_RATIO * F_REF
    first = max(step_time + STEP_WATCH + LEVEL_SETTLE, FIRST_COUNT)
    longest = (first + 5 * (POINT_SETTLE + SEARCH_COUNT + 1e-9)
               + sum(LEVEL_SETTLE + POINT_SETTLE + count + 1e-9 for count in POINT_COUNT))
    bits = "\n".join(f"Vband{bit} band{bit} 0 dc {vdd * (STEP_BAND >> bit & 1)}" for bit in range(4))
    lines = []

    def pause_at(stop):
        lines.extend(["delete all", f"let close_at = {stop}", "stop when time > $&close_at", "resume",
                      "let now = time[length(time) - 1]"])

    def count(name):
        lines.extend([f"meas tran {name}_a when v(ph0)={vdd / 2} rise=1 td=$&open_at",
                      f"meas tran {name}_b when v(ph0)={vdd / 2} rise=2 td=$&open_at",
                      f"meas tran {name}_c when v(ph0)={vdd / 2} rise=last from=$&open_at to=$&close_at",
                      f"let periods = floor(({name}_c - {name}_a) / ({name}_b - {name}_a) + 0.5)",
                      f"let {name} = periods / ({name}_c - {name}_a)"])

    def switch(band, level):
        lines.append(f"let band = {band}")
        for bit in range(4):
            lines.extend([f"let level = {vdd} * (floor(band / {2 ** bit}) - 2 * floor(band / {2 ** (bit + 1)}))",
                          f"alter vband{bit} dc = $&level"])
        lines.extend([f"let level = {level} - {high}", "alter vlevel dc = $&level"])

    # bias step, then the preset level on the middle band
    lines += [f"let close_at = {step_time + STEP_WATCH}", "stop when time > $&close_at",
              f"tran 5p {longest:.5e} 0 {RING_STEP:.4e}", "let now = time[length(time) - 1]"]
    switch(STEP_BAND, preset)
    lines += [f"let open_at = {first}", f"let close_at = open_at + {SEARCH_COUNT}"]
    pause_at("$&close_at")

    # band search
    lines += [f"let step = {la.SEARCH_MID // 2}"]
    for index in range(5):
        count(f"f{index}")
        lines.append(f'echo "search {index} band $&band start $&open_at stop $&close_at f $&f{index}"')
        if index < 3:
            lines += [f"if f{index} > {target}", "let band = band + step", "else", "let band = band - step",
                      "end", "let step = step / 2"]
        elif index == 3:
            lines += ["let kept = band", f"if f3 > {target}", "let band = band + 1", "else", "let band = band - 1",
                      "end", f"if band < 0 | band > {la.BANDS - 1}", "let band = kept", "end"]
        else:
            lines += [f"if abs(f4 - {target}) < abs(f3 - {target})", "let kept = band", "end"]
        if index < 4:
            switch("$&band", preset)
            lines += [f"let open_at = now + {POINT_SETTLE}", f"let close_at = open_at + {SEARCH_COUNT}"]
            pause_at("$&close_at")

    # kept band over the control points
    lines.append('echo "kept $&kept"')
    for index, vctrl in enumerate(CONTROL_POINTS):
        switch("$&kept", vctrl)
        lines += [f"let open_at = now + {LEVEL_SETTLE + POINT_SETTLE}",
                  f"let close_at = open_at + {POINT_COUNT[index]} * (0.4 + 0.6 * kept / {la.BANDS - 1})"]
        pause_at("$&close_at")
        lines.append(f'echo "curve {index} band $&kept start $&open_at stop $&close_at"')
    control = "\n".join(lines)
    return f"""Vdd vdd 0 {vdd}
Vstep vstep 0 pwl(0 {VCTRL_MID - STEP_SIZE / 2} {step_time:.4e} {VCTRL_MID - STEP_SIZE / 2} {step_time + EDGE:.4e} {high})
Vlevel vctrl vstep dc 0
{bits}
{released_ring(runner, vdd)}
.options method=trap klu
.control
{SAVE}
{control}
wrdata {save} {' '.join(f'v(ph{tap})' for tap in range(9))}
rusage all
.endc""", step_time


def tap_frequency(taps, start, finish, what):
    periods = []
    for tap in taps:
        inside = [edge for edge in tap if start <= edge <= finish]
        periods += [b - a for a, b in zip(inside, inside[1:])]
    if not periods:
        raise BenchError(f"no whole period of {what}")
    return 1 / float(np.mean(periods))


def measure_search(runner, vdd, preset):
    """The bands that the search counts at the preset level, the kept band's
    curve and the bias poles, from one run."""
    save = runner.folder / "search.txt"
    deck, step_time = search_deck(runner, vdd, preset, save)
    text = runner.run("search", deck)
    number = r"([-+0-9.eE]+)"
    counted = re.findall(rf"(?m)^search (\d) band {number} start {number} stop {number} f {number}", text)
    curve = re.findall(rf"(?m)^curve (\d) band {number} start {number} stop {number}", text)
    kept = re.search(rf"(?m)^kept {number}", text)
    if len(counted) != 5 or len(curve) != len(CONTROL_POINTS) or not kept:
        raise BenchError(f"search run: {len(counted)} counts and {len(curve)} curve points reported, not 5 and "
                         f"{len(CONTROL_POINTS)}")
    columns = read_columns(save)
    taps = [edges(columns, f"v(ph{tap})", vdd) for tap in range(9)]

    # Every count is taken again from all nine taps, and the search is run
    # again on those figures; the run's own ph0 count only chose the path.
    found = {}
    for index, band, start, finish, _ in counted:
        band = int(float(band))
        found[band] = tap_frequency(taps, float(start), float(finish), f"band {band} at the preset level")
    try:
        band, count_error, visited = la.search_path(lambda band: found[band], LOCK_RATIO)
    except KeyError as missing:
        raise BenchError(f"the search needs band {missing}, which the run did not count") from None
    if band != int(float(kept[1])) or [int(float(row[1])) for row in counted[:len(visited)]] != visited:
        raise BenchError(f"the run kept band {kept[1]} by its own counts, the bench's search band {band}")
    row = [tap_frequency(taps, float(start), float(finish), f"band {band} at {CONTROL_POINTS[int(index)]} V")
           for index, _, start, finish in curve]
    try:
        poles = la.fit_bias_poles(taps[0], step_time, step_time + STEP_WATCH)
    except la.AnalysisError as error:
        raise BenchError(f"bias step: {error}") from None
    return la.BandTable(CONTROL_POINTS, {band: row}), poles, found, count_error


# -----------------------------------------------------------------------------
# Pump, filter and preset
# -----------------------------------------------------------------------------
def pump_deck(runner, vdd, reach_code=None, save=None):
    ports = runner.ports["cp"]
    width = len(runner.code_bits)
    common = {"vss": "0", "cut": "0", "vc_preset": "0", "pump_en": "vdd"}
    up = instance("xcpup", "cp", ports, {**common, "up": "vdd", "upb": "0", "dn": "0", "dnb": "vdd", "vctrl": "vcup"})
    down = instance("xcpdn", "cp", ports, {**common, "up": "0", "upb": "vdd", "dn": "vdd", "dnb": "0", "vctrl": "vcdn"})
    alters = []
    reach = []
    if reach_code is not None:
        reach = [f"alter vicp{bit} dc={vdd if reach_code >> bit & 1 else 0}" for bit in range(width)]
        reach += [f"dc vhup {CONTROL_POINTS[-1]} {vdd} {REACH_STEP}", f"wrdata {save} i(vhup)"]
    for code in range(2 ** width):
        lines = [f"alter vicp{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(width)]
        lines += ["op", f"let up{code} = i(vhup)", f"let dn{code} = -i(vhdn)",
                  f'echo "icp_up_{code} = $&up{code}"', f'echo "icp_dn_{code} = $&dn{code}"']
        alters.append("\n".join(lines))
    # every code's operating point ends in gmin stepping, so noopiter skips
    # the hundred Newton iterations that fail before it
    return f"""Vdd vdd 0 {vdd}
{levels('icp', 0, width, vdd)}
Vhup vhold_up 0 {VCTRL_MID}
Rhup vhold_up vcup 1
Vhdn vhold_dn 0 {VCTRL_MID}
Rhdn vhold_dn vcdn 1
{up}
{down}
.options klu noopiter
.control
{SAVE if reach else ''}
{chr(10).join(alters + reach)}
.endc"""


def pump_reach(path):
    """Highest vctrl at which the up current is still REACH_SHARE of its
    value at the top of the control window, interpolated between points."""
    columns = read_columns(path)
    levels = columns[next(name for name in columns if name not in ("i(vhup)",))]
    current = columns["i(vhup)"]
    if current[0] <= 0:
        raise BenchError(f"pump sweep: no up current at {levels[0]:.2f} V")
    share = current / current[0]
    below = np.nonzero(share < REACH_SHARE)[0]
    if not len(below):
        return float(levels[-1])
    index = int(below[0])
    return float(np.interp(REACH_SHARE, [share[index], share[index - 1]], [levels[index], levels[index - 1]]))


def measure_pump(runner, vdd, reach_code=None):
    """Up and down current of every code and, given a code, the pump's reach."""
    save = runner.folder / "pump_reach.txt"
    text = runner.run("pump", pump_deck(runner, vdd, reach_code, save))
    codes = 2 ** len(runner.code_bits)
    names = [f"icp_{side}_{code}" for code in range(codes) for side in ("up", "dn")]
    found = runner.figures(text, names)
    up = [found[f"icp_up_{code}"] for code in range(codes)]
    down = [found[f"icp_dn_{code}"] for code in range(codes)]
    for code in range(codes):
        if up[code] <= 0 or down[code] <= 0:
            raise BenchError(f"pump code {code}: up {up[code]:.3g} A, down {down[code]:.3g} A")
    return up, down, pump_reach(save) if reach_code is not None else None


def filter_deck(runner, vdd):
    ports = runner.ports["cp"]
    idle = instance("xcpac", "cp", ports, {"vss": "0", "up": "0", "upb": "vdd", "dn": "0", "dnb": "vdd",
                                           "pump_en": "vdd", "cut": "0", "vc_preset": "0", "vctrl": "vcac"})
    preset = instance("xcppre", "cp", ports, {"vss": "0", "up": "0", "upb": "vdd", "dn": "0", "dnb": "vdd",
                                              "pump_en": "0", "cut": "0", "vc_preset": "vdd", "vctrl": "vcpre"})
    return f"""Vdd vdd 0 {vdd}
{levels('icp', 7, len(runner.code_bits), vdd)}
* filter in the idle loop: pump off its switches, bias on vctrl
{idle}
{instance('xlpfac', 'lpf', runner.ports['lpf'], {'vss': '0', 'vctrl': 'vcac'})}
{instance('xvbac', 'vbias', runner.ports['vbias'], {'vss': '0', 'vctrl': 'vcac', 'vtail': 'vtac', 'vtailp': 'vtpac'})}
Vhac vhac 0 {VCTRL_MID}
Rhac vhac vcac 1e9
Iac 0 vcac dc 0 ac 1
* preset level with the filter and bias as load
{preset}
{instance('xlpfpre', 'lpf', runner.ports['lpf'], {'vss': '0', 'vctrl': 'vcpre'})}
{instance('xvbpre', 'vbias', runner.ports['vbias'], {'vss': '0', 'vctrl': 'vcpre', 'vtail': 'vtpre', 'vtailp': 'vtppre'})}
.options klu
.control
op
let preset = v(vcpre)
echo "vc_preset = $&preset"
ac dec 10 10k 300meg
{SAVE}
wrdata {runner.folder / 'filter.txt'} v(vcac)
.endc"""


def measure_filter(runner, vdd):
    text = runner.run("filter", filter_deck(runner, vdd))
    preset = runner.figures(text, ["vc_preset"])["vc_preset"]
    rows = [[float(word) for word in line.split()] for line in (runner.folder / "filter.txt").read_text().splitlines()[1:]]
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] < 3 or len(data) < 10:
        raise BenchError("filter.txt holds no AC response")
    frequency, impedance = data[:, 0], data[:, 1] + 1j * data[:, 2]

    def model(values):
        r_filter, c1, c2 = np.exp(values)
        s = 2j * np.pi * frequency
        return (1 + s * r_filter * c1) / (s * (c1 + c2) + s * s * r_filter * c1 * c2)

    fit = least_squares(lambda values: np.concatenate([((model(values) - impedance) / abs(impedance)).real,
                                                       ((model(values) - impedance) / abs(impedance)).imag]),
                        np.log([18e3, 28e-12, 0.7e-12]))
    r_filter, c1, c2 = np.exp(fit.x)
    error = float(np.max(np.abs(model(fit.x) - impedance) / np.abs(impedance)))
    if error > 0.05:
        raise BenchError(f"the filter's response departs {100 * error:.1f} % from R, C1 and C2")
    return float(r_filter), float(c1), float(c2), preset


# -----------------------------------------------------------------------------
# Paced transients
# -----------------------------------------------------------------------------
def ramps(source):
    """(start, end, rising) of each ramp of a PWL source's text."""
    values = [float(word) for word in source[source.index("(") + 1:source.rindex(")")].split()]
    points = list(zip(values[0::2], values[1::2]))
    return [(start, end, high > low) for (start, low), (end, high) in zip(points, points[1:]) if high != low]


def ramp_windows(source, after_rise, after_fall, lead=PACE_LEAD):
    return [(start - lead, end + (after_rise if rising else after_fall)) for start, end, rising in ramps(source)]


def paced_tran(step, stop, windows):
    """Control lines for a transient held to step within the windows and let
    run to stop/50 between them, where nothing switches. ngspice takes the
    step limit afresh on every resume, from nostepsizelimit when the tran
    line gives no limit of its own. The stimulus ramps are breakpoints, so a
    lifted step never runs past the start of the next window's ramp."""
    merged = []
    for start, end in sorted(windows):
        start, end = max(start, 0.0), min(end, stop)
        if start >= end:
            continue
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])

    lifted = not merged or merged[0][0] > 0
    lines = ["set nostepsizelimit"] if lifted else []
    run = f"tran {step:.4e} {stop:.5e}"
    for moment in [moment for window in merged for moment in window if 0 < moment < stop]:
        lines += [f"stop when time > {moment:.6e}", run]
        lifted = not lifted
        lines += ["set nostepsizelimit" if lifted else "unset nostepsizelimit", "delete all"]
        run = "resume"
    return "\n".join(lines + [run, "unset nostepsizelimit"])


# -----------------------------------------------------------------------------
# Detector, window, receiver, divider
# -----------------------------------------------------------------------------
def detector_state(vdd, prefix=""):
    """Initial state of the detector's dynamic nodes and of the window's first
    flip-flops, all cleared. Without it the operating point of a deck that
    holds the detector failed at ss, 1.71 V and -40 C."""
    nodes = {"xpfd.qub": vdd, "xpfd.qdb": vdd, "xwin.ua1": 0, "xwin.da1": 0}
    return ".ic " + " ".join(f"v({prefix}{node})={level}" for node, level in nodes.items())


def detector_front(runner, vdd, ref_edges, ref_high, fb_edges, fb_high, pfd_nodes, extra=None, pins=True):
    """Reference through 50 ohm into the receiver, fb through 200 ohm, the
    detector and the window, with the pump's pin loads on up and dn unless
    the deck holds the pump itself."""
    lines = [f"Vdd vdd 0 {vdd}",
             f"Vref ref_src 0 {clock(ref_edges, vdd, ref_high, 200e-12)}",
             "Rref ref_src ref_in 50",
             f"Vfb fb_src 0 {clock(fb_edges, vdd, fb_high, 100e-12)}",
             "Rfb fb_src fb 200"]
    if extra:
        lines.append(extra)
    lines += [instance("xrefrx", "refrx", runner.ports["refrx"], pfd_nodes),
              instance("xpfd", "pfd", runner.ports["pfd"], pfd_nodes),
              instance("xwin", "lockwin", runner.ports["lockwin"], pfd_nodes),
              detector_state(vdd)]
    if pins:
        lines += [f"Cup up 0 {PFD_INPUT}", f"Cdn dn 0 {PFD_INPUT}"]
    return "\n".join(lines)


def detector_deck(runner, vdd, save):
    """Two edges together for the reset pulse, then fb ahead of and behind the
    reference by each offset in turn, one pair every WINDOW_PERIOD."""
    offsets = [0.0, 0.0]
    for offset in WINDOW_OFFSETS:
        offsets += [offset, -offset]
    base = 2e-9
    ref_edges = [base + index * WINDOW_PERIOD for index in range(len(offsets))]
    # fb's source leads by the receiver's delay, so the offsets centre on zero at the detector
    fb_edges = [edge + WINDOW_SKEW + offset for edge, offset in zip(ref_edges, offsets)]
    stop = base + len(offsets) * WINDOW_PERIOD
    return f"""{detector_front(runner, vdd, ref_edges, WINDOW_PERIOD / 2, fb_edges, WINDOW_PERIOD / 2,
                                  {'vss': '0', 'fb_mid': 'vdd', 'miss_arm': '0'})}
.options method=trap klu
.control
{SAVE}
tran 2p {stop:.5e} 0 40p
wrdata {save} v(ref_in) v(ref_clk) v(fb) v(up) v(dn) v(early) v(late)
.endc""", len(offsets), base


def measure_detector(runner, vdd):
    save = runner.folder / "detector.txt"
    deck, count, base = detector_deck(runner, vdd, save)
    runner.run("detector", deck)
    columns = read_columns(save)
    times = columns["time"]
    ref_in, ref_clk, fb = (edges(columns, name, vdd) for name in ("v(ref_in)", "v(ref_clk)", "v(fb)"))
    if len(ref_in) != count or len(ref_clk) != count or len(fb) != count:
        raise BenchError(f"detector run: {len(ref_in)}, {len(ref_clk)} and {len(fb)} edges, not {count}")
    receiver = float(np.mean([b - a for a, b in zip(ref_in, ref_clk)]))

    # reset pulse: the later input's pulse of the second near-coincident pair
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises, falls = edges(columns, name, vdd), edges(columns, name, vdd, falling=True)
        for rise in rises:
            if base + WINDOW_PERIOD - 1e-9 < rise < base + 2 * WINDOW_PERIOD - 1e-9:
                after = [fall for fall in falls if fall > rise]
                if after:
                    widths.append(after[0] - rise)
    if not widths:
        raise BenchError("no detector pulse in the reset-pulse cycles")
    reset = min(widths)

    # Both flags are sampled at the end of each cycle. The window's sides are
    # named by the phase error that sets a flag (fb ahead: dn still high,
    # fb behind: up still high), not by the flag's pin, because the
    # circuit's early pin is the one set with fb behind.
    sides = {}
    for flag in ("v(early)", "v(late)"):
        seen = []
        for index in range(2, count):
            offset = fb[index] - ref_clk[index]
            sample = base + (index + 1) * WINDOW_PERIOD - 0.3e-9
            seen.append((offset, float(np.interp(sample, times, columns[flag])) > vdd / 2))
        for sign in (1, -1):
            side = sorted((sign * offset, flag_set) for offset, flag_set in seen if sign * offset > 0)
            on = [offset for offset, flag_set in side if flag_set]
            if on and len(on) < len(side):
                if sign in sides:
                    raise BenchError("early and late are both set on one side of the window")
                off = [offset for offset, flag_set in side if not flag_set and offset < on[0]]
                sides[sign] = ((off[-1] if off else 0.0) + on[0]) / 2
    if sorted(sides) != [-1, 1]:
        raise BenchError("early or late never changes over the offsets tried")
    return reset, sides[-1], sides[1], receiver


def miss_deck(runner, vdd, code, vctrl, save):
    """The flag armed and the third reference edge withheld, with fb high for
    a ring period and fb_mid timed as the divider gives it at N = 16. The pump
    at the table's code drives the filter and the ring bias, through a 0 V
    source whose current is the pump's."""
    base = 2e-9
    ref_edges = [base + index * PERIOD for index in range(MISS_CYCLES) if index != MISS_WITHHELD]
    fb_edges = [base + WINDOW_SKEW + index * PERIOD for index in range(MISS_CYCLES)]
    mid = [(0, 0)]
    for edge in fb_edges:
        if len(mid) > 1:
            mid.append((edge + MISS_MID_FALL, 0))
        mid.append((edge + PERIOD / 2, vdd))
    stop = base + (MISS_CYCLES - 1) * PERIOD + 2e-9
    windows = (ramp_windows(clock(ref_edges, vdd, PERIOD / 2, 200e-12), *MISS_SETTLE)
               + ramp_windows(clock(fb_edges, vdd, MISS_FB_HIGH, 100e-12), *MISS_SETTLE)
               + ramp_windows(pwl(mid, edge=100e-12), *MISS_SETTLE))
    nodes = {"vss": "0", "miss_arm": "vdd", "pump_en": "vdd", "vc_preset": "0", "vctrl": "vcp"}
    ics = " ".join(f"v(xlpf.{node})={vctrl:.6f}" for node in lpf_nodes(runner))
    return f"""{detector_front(runner, vdd, ref_edges, PERIOD / 2, fb_edges, MISS_FB_HIGH,
                                  nodes, f"Vmid fb_mid 0 {pwl(mid, edge=100e-12)}", pins=False)}
{levels('icp', code, len(runner.code_bits), vdd)}
{instance('xcp', 'cp', runner.ports['cp'], nodes)}
Vq vcp vctrl 0
{instance('xlpf', 'lpf', runner.ports['lpf'], {'vss': '0'})}
{instance('xvbias', 'vbias', runner.ports['vbias'], {'vss': '0'})}
.ic v(vctrl)={vctrl:.6f} {ics}
.options method=trap klu
.control
{SAVE}
{paced_tran(40e-12, stop, windows)}
wrdata {save} v(ref_clk) v(fb) v(dn) v(miss) i(vq)
.endc""", base + MISS_WITHHELD * PERIOD


def measure_miss(runner, vdd, code, vctrl, current):
    """Miss delay, end of the detector's dn state and the charge-equivalent
    width of the pump's dn current (its charge over the code's dn current),
    all from dn's rise after the withheld edge."""
    save = runner.folder / "miss.txt"
    deck, withheld = miss_deck(runner, vdd, code, vctrl, save)
    runner.run("miss", deck)
    columns = read_columns(save)
    after = withheld - 1e-9
    dn_rise = [edge for edge in edges(columns, "v(dn)", vdd) if edge > after]
    if not dn_rise:
        raise BenchError("miss run: no dn pulse after the withheld edge")
    miss_rise = [edge for edge in edges(columns, "v(miss)", vdd) if edge > dn_rise[0]]
    dn_fall = [edge for edge in edges(columns, "v(dn)", vdd, falling=True) if edge > dn_rise[0]]
    if not miss_rise or not dn_fall or miss_rise[0] > withheld + PERIOD / 2:
        raise BenchError("miss run: miss not raised, or dn not cut, after the withheld edge")

    # pump charge from just before dn's rise to the middle of the period
    times = columns["time"]
    span = (times >= dn_rise[0] - 0.2e-9) & (times <= dn_rise[0] + PERIOD / 2)
    charge = -np.trapezoid(columns["i(vq)"][span], times[span])
    if not charge > 0:
        raise BenchError(f"miss run: the pump's charge after the withheld edge is {charge:.3g} C, not a dn charge")
    return miss_rise[0] - dn_rise[0], dn_fall[0] - dn_rise[0], charge / current


def divider_deck(runner, vdd, save):
    period = 1 / 800e6
    edges_at = [1e-9 + index * period for index in range(22)]
    stop = edges_at[-1] + period
    return f"""Vdd vdd 0 {vdd}
Vclk clk_src 0 {clock(edges_at, vdd, period / 2, 60e-12)}
Rclk clk_src vco_div 100
{levels('ratio', 8, 5, vdd)}
{instance('xdiv', 'div', runner.ports['div'], {'vss': '0'})}
Cfb fb 0 {PFD_INPUT}
.options method=trap klu
.control
{SAVE}
tran 2p {stop:.5e} 0 {RING_STEP:.4e}
wrdata {save} v(vco_div) v(fb) v(fb_mid)
.endc"""


def measure_divider(runner, vdd):
    """Delay from vco_div to fb, and from fb's rise to fb_mid's fall."""
    save = runner.folder / "divider.txt"
    runner.run("divider", divider_deck(runner, vdd, save))
    columns = read_columns(save)
    clocks, outputs = edges(columns, "v(vco_div)", vdd), edges(columns, "v(fb)", vdd)
    delays = []
    for output in outputs[1:]:
        before = [edge for edge in clocks if edge < output]
        if before:
            delays.append(output - before[-1])
    if not delays:
        raise BenchError("no divider output edge after its first")
    mid_falls = []
    for fall in edges(columns, "v(fb_mid)", vdd, falling=True):
        before = [edge for edge in outputs if edge < fall]
        if before:
            mid_falls.append(fall - before[-1])
    if not mid_falls:
        raise BenchError("no fb_mid fall after an fb edge")
    return delays[-1], mid_falls[-1]


# -----------------------------------------------------------------------------
# Output path: duty, trim steps and the detector offset
# -----------------------------------------------------------------------------
OUTPUT_CHAINS = [("mid", 800e6, TRIM_MID, 0), ("mid_swap", 800e6, TRIM_MID, 0), ("low", 800e6, 0, 0),
                 ("high", 800e6, 31, 0), ("slow_low", 400e6, 0, 1), ("slow_high", 400e6, 31, 1)]
DETECTORS     = [("xdcd", "mid", "0"), ("xdcd_swap", "mid_swap", "vdd")]


def output_deck(runner, vdd, save):
    lines = [f"Vdd vdd 0 {vdd}", "Vtrimlow lo 0 0", f"Vtrimhigh hi 0 {vdd}"]
    for name, frequency, code, range_bit in OUTPUT_CHAINS:
        period = 1 / frequency
        rise = 150e-12 * 800e6 / frequency
        nodes = {"vss": "0", "ph_a": f"tap_{name}", "ph_b": f"tap_{name}", "vco_div": f"div_{name}",
                 "vco_out": f"out_{name}", "clk_out": f"clk_{name}"}
        for bit in range(5):
            nodes[f"trim{bit}"] = "hi" if code >> bit & 1 else "lo"
        nodes["trim5"] = "hi" if range_bit else "lo"
        lines += [f"Vtap_{name} src_{name} 0 pulse(0.05 {vdd - 0.05} 0.3n {rise:.4e} {rise:.4e} {period / 2 - rise:.4e} {period:.4e})",
                  f"Rtap_{name} src_{name} tap_{name} 500",
                  instance(f"xr_{name}", "restore", runner.ports["restore"], nodes),
                  f"Cd_{name} div_{name} 0 {DIV_INPUT}",
                  instance(f"xo_{name}", "obuf", runner.ports["obuf"], nodes),
                  f"Cl_{name} clk_{name} 0 {CLOCK_LOAD}"]
    # one detector in each chopper state, each on a chain of its own
    for detector, chain, swap in DETECTORS:
        lines.append(instance(detector, "dcd", runner.ports["dcd"], {"vss": "0", "clk_out": f"clk_{chain}", "swap": swap}))
    stop = 0.3e-9 + 6 / 400e6
    probes = " ".join(f"v(clk_{name})" for name, *_ in OUTPUT_CHAINS)
    probes += "".join(f" v({detector}.ck_p) v({detector}.ck_c)" for detector, *_ in DETECTORS)
    return "\n".join(lines) + f"""
.options method=trap klu
.control
{SAVE}
tran 2p {stop:.5e} 0 {RING_STEP:.4e}
wrdata {save} {probes}
.endc"""


def duty(columns, name, vdd, cycles):
    rises, falls = edges(columns, name, vdd), edges(columns, name, vdd, falling=True)
    if len(rises) < cycles + 1:
        raise BenchError(f"{name}: {len(rises)} rising edges")
    values = []
    for first, second in zip(rises[-cycles - 1:], rises[-cycles:]):
        fall = [edge for edge in falls if first < edge < second]
        if len(fall) != 1:
            raise BenchError(f"{name}: no single falling edge in a period")
        values.append((fall[0] - first) / (second - first))
    return 100 * float(np.mean(values)), rises[-cycles - 1], rises[-1]


def sensed_duty(times, true_copy, complement, start, stop, vdd):
    """Duty (%) that the detector's integrators see over whole periods from
    start to stop: the mean of the true copy against the complement."""
    span = (times >= start) & (times <= stop)
    high = np.trapezoid(true_copy[span], times[span])
    low = np.trapezoid(complement[span], times[span])
    return 50 + 100 * (high - low) / (2 * vdd * (stop - start))


def measure_output(runner, vdd):
    """Duty of each chain, trim steps, and the detector's offset. The offset
    is sensed minus real duty, so the detector flips at a real duty of 50 -
    dcd_offset. The comparator's own offset is chopped away, which leaves the
    mean of the two chopper states."""
    save = runner.folder / "output.txt"
    runner.run("output", output_deck(runner, vdd, save))
    columns = read_columns(save)
    found = {name: duty(columns, f"v(clk_{name})", vdd, 3 if name.startswith("slow") else 5)
             for name, *_ in OUTPUT_CHAINS}

    offsets = []
    for detector, chain, _ in DETECTORS:
        real, start, stop = found[chain]
        sensed = sensed_duty(columns["time"], columns[f"v({detector}.ck_p)"], columns[f"v({detector}.ck_c)"],
                             start, stop, vdd)
        offsets.append(sensed - real)
    return {
        "duty_untrimmed": found["mid"][0],
        "trim_step": (found["high"][0] - found["low"][0]) / 31,
        "trim_step_low": (found["slow_high"][0] - found["slow_low"][0]) / 31,
        "dcd_offset": float(np.mean(offsets)),
    }, {"dcd_offset_swap_low": offsets[0], "dcd_offset_swap_high": offsets[1]}


# -----------------------------------------------------------------------------
# Reference spur
# -----------------------------------------------------------------------------
def spur_deck(runner, vdd, code, vctrl, offsets, save):
    ref_edges = [2e-9 + index * PERIOD for index in range(len(offsets))]
    fb_edges = [edge + offset for edge, offset in zip(ref_edges, offsets)]
    stop = 2e-9 + len(offsets) * PERIOD
    nodes = {"vss": "0", "fb_mid": "vdd", "miss_arm": "0", "pump_en": "vdd", "vc_preset": "0"}
    return f"""Vdd vdd 0 {vdd}
Vref ref_src 0 {clock(ref_edges, vdd, PERIOD / 2, 100e-12)}
Rref ref_src ref_clk 200
Vfb fb_src 0 {clock(fb_edges, vdd, PERIOD / 2, 100e-12)}
Rfb fb_src fb 200
{held_pump(runner, vdd, code, vctrl, nodes, stop, save)}"""


def held_pump(runner, vdd, code, vctrl, nodes, stop, save, receiver=False):
    """The detector, window and pump at a code into vctrl held through 1 ohm,
    the run, and the saved edges and pump current. With receiver, ref_clk
    comes from refrx on ref_in."""
    code_levels = levels('icp', code, len(runner.code_bits), vdd)
    if receiver:
        code_levels += "\n" + instance('xrefrx', 'refrx', runner.ports['refrx'], {'vss': '0'})
    return f"""{code_levels}
{instance('xpfd', 'pfd', runner.ports['pfd'], nodes)}
{instance('xwin', 'lockwin', runner.ports['lockwin'], nodes)}
{instance('xcp', 'cp', runner.ports['cp'], nodes)}
{detector_state(vdd)}
Vhold vhold 0 {vctrl:.5f}
Rhold vhold vctrl 1
.options method=trap klu
.control
{SAVE}
tran 5p {stop:.5e} 0 50p
wrdata {save} v(ref_clk) v(fb) i(vhold)
.endc"""


def cycle_window(edge):
    """A reference period's grid from 2 ns before its reference edge."""
    return np.linspace(edge - 2e-9, edge - 2e-9 + PERIOD, 20001)


def lpf_nodes(runner):
    ports, body = subckt(runner.text, "lpf")
    nodes = set()
    for line in body.replace("\n+", " ").splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "XxRrCcMm":
            nodes.update(words[1:3])
    return sorted(nodes - set(ports) - {"0"})


def measure_spur(runner, vdd, code, vctrl, kvco, r_filter, c1, c2):
    """Pump current of two cycles either side of zero offset with vctrl held,
    its first harmonic at the zero-charge offset, and the ripple that it makes
    on the measured filter, which holds vbias's load in C2."""
    save = runner.folder / "spur.txt"
    offsets = [0.0, -SPUR_OFFSET, SPUR_OFFSET]
    runner.run("spur", spur_deck(runner, vdd, code, vctrl, offsets, save))
    columns = read_columns(save)
    times, current = columns["time"], columns["i(vhold)"]
    ref, fb = edges(columns, "v(ref_clk)", vdd), edges(columns, "v(fb)", vdd)
    if len(ref) != len(offsets) or len(fb) != len(offsets):
        raise BenchError("spur run: missing detector edges")
    points = []
    for index in (1, 2):
        grid = cycle_window(ref[index])
        wave = np.interp(grid, times, current)
        charge = np.trapezoid(wave, grid)
        harmonic = 2 * np.trapezoid(wave * np.exp(-2j * np.pi * (grid - ref[index]) / PERIOD), grid) / PERIOD
        points.append((fb[index] - ref[index], charge, harmonic))
    (first, q_first, h_first), (second, q_second, h_second) = points
    if q_second == q_first:
        raise BenchError("the pump's charge does not follow the offset")
    share = -q_first / (q_second - q_first)
    static = first + share * (second - first)
    harmonic = h_first + share * (h_second - h_first)
    s = 2j * np.pi * F_REF
    impedance = (1 + s * r_filter * c1) / (s * (c1 + c2) + s * s * r_filter * c1 * c2)
    a1 = abs(harmonic * impedance)
    return 20 * math.log10(kvco * a1 / (2 * F_REF)), a1, static


# -----------------------------------------------------------------------------
# Pump gain near lock
# -----------------------------------------------------------------------------
def output_stage(runner):
    """The divider's devices that drive fb, taken from its netlist, with the
    retime node fbb as their input."""
    _, body = subckt(runner.text, "div")
    lines = []
    for line in body.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) > 3 and words[0][0] in "XxCc" and words[1] == "fb":
            nodes = ["0" if word == "vss" else word for word in words[1:]]
            lines.append(f"{words[0][0]}fb{words[0]} " + " ".join(nodes))
    if sum(1 for line in lines if " fbb " in line) < 2:
        raise BenchError("the divider's netlist has no inverter from fbb to fb")
    return "\n".join(lines)


def lock_gain_deck(runner, vdd, code, vctrl, receiver, save):
    """The detector and the pump at a code with miss_arm high, as in lock, and
    vctrl held. The reference comes through the receiver and fb from the
    divider's own output stage. A lead-in cycle is followed by one cycle at
    each offset of LOCK_OFFSETS and one with fb LOCK_WIDE late."""
    offsets = [LOCK_OFFSETS[0]] + LOCK_OFFSETS + [LOCK_WIDE]
    ref_edges = [2e-9 + index * PERIOD for index in range(len(offsets))]
    stop = 2e-9 + len(offsets) * PERIOD
    retime = [(0, vdd)]
    for edge, offset in zip(ref_edges, offsets):
        retime += [(edge + receiver + offset, 0), (edge + receiver + offset + MISS_FB_HIGH, vdd)]
    nodes = {"vss": "0", "fb_mid": "vdd", "miss_arm": "vdd", "pump_en": "vdd", "vc_preset": "0"}
    return f"""Vdd vdd 0 {vdd}
Vref ref_src 0 {clock(ref_edges, vdd, PERIOD / 2, 100e-12)}
Rref ref_src ref_in 50
Vfbb fbb_src 0 {pwl(retime, edge=EDGE)}
Rfbb fbb_src fbb 200
Cfbb fbb 0 1f
{output_stage(runner)}
{held_pump(runner, vdd, code, vctrl, nodes, stop, save, receiver=True)}""", len(offsets)


def measure_lock_gain(runner, vdd, code, vctrl, receiver, current):
    """The pump's gain near lock at a code: the slope of the net charge per
    cycle against the offset at the detector's inputs, across the
    zero-charge point. Also the charge beyond the code's DC current with fb
    LOCK_WIDE late, where the longer pulse has settled. Returns the gain (A),
    the zero-charge offset (s) and that excess charge (C)."""
    save = runner.folder / f"lock_gain_{code}.txt"
    deck, count = lock_gain_deck(runner, vdd, code, vctrl, receiver, save)
    runner.run(f"lock_gain_{code}", deck)
    columns = read_columns(save)
    times, current_wave = columns["time"], columns["i(vhold)"]
    ref, fb = edges(columns, "v(ref_clk)", vdd), edges(columns, "v(fb)", vdd)
    if len(ref) != count or len(fb) != count:
        raise BenchError(f"lock gain run at code {code}: {len(ref)} reference and {len(fb)} fb edges, not {count}")
    points = []
    for index in range(1, count):
        grid = cycle_window(ref[index])
        points.append((fb[index] - ref[index], float(np.trapezoid(np.interp(grid, times, current_wave), grid))))
    near, (wide, q_wide) = points[:-1], points[-1]
    for (first, q_first), (second, q_second) in zip(near, near[1:]):
        if q_first <= 0 <= q_second and second > first:
            gain = (q_second - q_first) / (second - first)
            zero = first - q_first / gain
            break
    else:
        raise BenchError(f"lock gain run at code {code}: the charge does not cross zero rising over the offsets "
                         + ", ".join(f"{offset * 1e12:.1f} ps {charge * 1e15:.3f} fC" for offset, charge in near))
    return gain, zero, q_wide - current * (wide - zero)


def lock_excess(gain, current, excess, width=LOCK_WIDE):
    """The saturation charge q of the model's pump, whose charge beyond the DC
    current is q tanh((gain - current) offset / q), fitted to the excess seen
    at the wide offset."""
    slope = gain - current
    if not slope > 0 or not 0 < excess < slope * width:
        raise BenchError(f"the pump's excess near lock ({slope * 1e6:.2f} uA) and at {width * 1e9:.1f} ns "
                         f"({excess * 1e15:.3f} fC) do not fit a settling excess")
    def miss(charge):
        return charge * math.tanh(slope * width / charge) - excess

    # a fully settled excess leaves tanh at 1 within the float's resolution
    if miss(excess) >= 0:
        return excess
    return brentq(miss, excess, slope * width * 1e3, xtol=excess * 1e-9)


def lock_params(runner, vdd, codes, vctrl, receiver, up, down):
    """icp_lock_CODE and q_lock_CODE of each code, and their figures."""
    params, figures = {}, {}
    for code in sorted(set(codes)):
        current = (up[code] + down[code]) / 2
        gain, zero, excess = measure_lock_gain(runner, vdd, code, vctrl, receiver, current)
        params[f"icp_lock_{code}"] = gain
        params[f"q_lock_{code}"] = lock_excess(gain, current, excess)
        figures.update({f"lock_gain_{code}_ua": gain * 1e6, f"lock_ratio_{code}": gain / current,
                        f"lock_zero_{code}_ps": zero * 1e12, f"lock_excess_{code}_fc": excess * 1e15})
    return params, figures


# -----------------------------------------------------------------------------
# Block measurements and the parameter file
# -----------------------------------------------------------------------------
def measure(runner, vdd, corner):
    up, down, reach = measure_pump(runner, vdd, max(la.pump_table(PUMP_TABLE)))
    table, poles, reach_row = measure_tuning(runner, vdd, reach)
    r_filter, c1, c2, preset = measure_filter(runner, vdd)
    reset, early, late, receiver = measure_detector(runner, vdd)
    divider, mid_fall = measure_divider(runner, vdd)
    output, chopper = measure_output(runner, vdd)
    params = {"corner": corner, "vdd": vdd, "f_ref": F_REF, "vctrl_points": CONTROL_POINTS}
    for band in range(la.BANDS):
        params[f"band_f_{band}"] = table.rows[band]
    params["vctrl_reach"] = reach
    for band in range(la.BANDS):
        params[f"band_reach_{band}"] = reach_row[band]
    params["bias_poles_hz"] = poles
    for code, current in enumerate(up):
        params[f"icp_up_{code}"] = current
    for code, current in enumerate(down):
        params[f"icp_dn_{code}"] = current
    params.update({"r_filter": r_filter, "c1": c1, "c2": c2, "t_rst": reset, "t_window_early": early,
                   "t_window_late": late,
                   "t_div": divider, "t_mid_delay": mid_fall, "t_refrx": receiver, "vc_preset": preset, **output,
                   # the ring's split mode is not simulated; this is the plan's linear-mode estimate
                   "split_ratio": 1.4})

    # gain near lock at each of the table's codes
    lock, lock_figures = lock_params(runner, vdd, la.pump_table(PUMP_TABLE), VCTRL_MID, receiver, up, down)
    params.update(lock)

    # withheld edge at the pump code and lock point of N = 16
    band, code, vctrl, _, _, _ = lock_setup(params, table, la.pump_table(PUMP_TABLE), LOCK_RATIO)
    params.update(zip(("t_miss", "t_miss_dn", "t_pump_cut"), measure_miss(runner, vdd, code, vctrl, down[code])))
    residual = 1 - la.pole_response([TUNING_SETTLE], [2 * math.pi * pole for pole in poles])[0]
    extra = {"tuning_settle_residual_pct": 100 * residual, **chopper, **lock_figures}
    return params, table, extra


def measure_loop(runner, vdd, corner):
    """The parameter file with the bands that the loop uses: the search's
    counts at the preset level and the kept band's curve."""
    r_filter, c1, c2, preset = measure_filter(runner, vdd)
    table, poles, searched, count_error = measure_search(runner, vdd, preset)
    up, down, _ = measure_pump(runner, vdd)
    reset, early, late, receiver = measure_detector(runner, vdd)
    divider, mid_fall = measure_divider(runner, vdd)
    output, chopper = measure_output(runner, vdd)
    params = {"corner": corner, "vdd": vdd, "f_ref": F_REF, "vctrl_points": CONTROL_POINTS}
    for band, row in table.rows.items():
        params[f"band_f_{band}"] = row
    params["bias_poles_hz"] = poles
    for code, current in enumerate(up):
        params[f"icp_up_{code}"] = current
    for code, current in enumerate(down):
        params[f"icp_dn_{code}"] = current
    params.update({"r_filter": r_filter, "c1": c1, "c2": c2, "t_rst": reset, "t_window_early": early,
                   "t_window_late": late,
                   "t_div": divider, "t_mid_delay": mid_fall, "t_refrx": receiver, "vc_preset": preset, **output, "split_ratio": 1.4})

    # withheld edge at the searched band's code and lock point
    band = next(iter(table.rows))
    code = la.pump_table(PUMP_TABLE)[band]
    vctrl = table.control_for(band, LOCK_RATIO * F_REF)
    params.update(zip(("t_miss", "t_miss_dn", "t_pump_cut"), measure_miss(runner, vdd, code, vctrl, down[code])))
    lock, lock_figures = lock_params(runner, vdd, [code], VCTRL_MID, receiver, up, down)
    params.update(lock)
    residual = 1 - la.pole_response([LEVEL_SETTLE], [2 * math.pi * pole for pole in poles])[0]
    extra = {"tuning_settle_residual_pct": 100 * residual, **lock_figures,
             **chopper, **{f"search_f{band}_mhz": frequency / 1e6 for band, frequency in searched.items()}}
    return params, table, extra, count_error


def print_params(params, extra):
    for name, value in list(params.items()) + list(extra.items()):
        if isinstance(value, str):
            continue
        values = value if isinstance(value, (list, tuple)) else [value]
        if len(values) == 1:
            print(f"{name} = {values[0]:.6g}", flush=True)
        else:
            for index, item in enumerate(values):
                print(f"{name}_{index} = {item:.6g}", flush=True)


def lock_setup(params, table, codes, ratio):
    band, count_error = la.band_search([table.frequency(band, params["vc_preset"]) for band in range(la.BANDS)], ratio)
    code = codes[band]
    target = ratio * F_REF
    vctrl = table.control_for(band, target)
    kvco = table.slope(band, vctrl)
    return band, code, vctrl, kvco, lock_gain(params, code), count_error


def lock_gain(params, code):
    """The pump's gain near lock at a code, which sets the loop gain."""
    if f"icp_lock_{code}" not in params:
        raise BenchError(f"pump code {code} has no gain near lock measured")
    return params[f"icp_lock_{code}"]


# -----------------------------------------------------------------------------
# Model binary
# -----------------------------------------------------------------------------
def model_binary():
    if not MODEL.exists():
        done = subprocess.run(["make", "-C", str(ROOT / "model")], capture_output=True, text=True)
        if done.returncode != 0 or not MODEL.exists():
            raise BenchError(f"the model does not build: {(done.stdout + done.stderr)[-400:]}")
    return MODEL


def run_model(runner, arguments, name):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run([str(model_binary())] + arguments, cwd=runner.folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    runner.runs["model_runs"] = runner.runs.get("model_runs", 0.0) + spent
    (runner.folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the model failed in {name}; see {name}.log")
    found = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match[1]] = float(int(match[2], 16) if match[2].lower().startswith("0x") else match[2])
            except ValueError:
                raise BenchError(f"{name}: {match[1]} = {match[2]} is not a number") from None
    return found


def model_figure(found, name, run):
    if name not in found or not math.isfinite(found[name]):
        raise BenchError(f"the model printed no {name} in {run}")
    return found[name]


def read_step(path):
    """Cycle-by-cycle phase error (s) from the model's step output: numeric
    rows, the error in the column whose header names it, in ps or s."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise BenchError(f"{path} holds no step response")
    head = lines[0].replace(",", " ").split()
    try:
        [float(word) for word in head]
        head, body = None, lines
    except ValueError:
        body = lines[1:]
    rows = []
    for line in body:
        try:
            rows.append([float(word) for word in line.replace(",", " ").split()])
        except ValueError:
            raise BenchError(f"{path}: unparsed line {line!r}") from None
    if head:
        column = next((index for index, word in enumerate(head) if "err" in word.lower()), None)
        if column is None:
            raise BenchError(f"{path}: no error column in {head}")
        scale = 1e-12 if "ps" in head[column].lower() else 1.0
    else:
        column, scale = -1, 1e-12
    values = [row[column] * scale for row in rows]
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"{path}: a phase error is not a number")
    return values


def step_error(runner, params_path, band, code, step, errors, name):
    """Greatest difference between the model's response to the same step and
    the measured cycle errors, as a percent of the step that the loop saw.

    Each loop settles to its own static error, and the core's differs from the
    model's because the divider's edge and the detector's offsets are real. So
    the measured response is compared with the model's shape about a final
    error fitted to it, e_k = e_inf + (e_0 - e_inf) m_k / m_0."""
    out = runner.folder / f"{name}.txt"
    found = run_model(runner, [f"+params={params_path}", "+scenario=step", f"+ratio={LOCK_RATIO}", f"+band={band}",
                               f"+icp={code}", f"+step_ps={step * 1e12:.1f}", f"+cycles={len(errors)}",
                               f"+out={out}"], name)
    model = read_step(out)
    if len(model) < len(errors):
        raise BenchError(f"{out}: {len(model)} cycles, the run has {len(errors)}")
    if None in errors:
        raise BenchError(f"{name}: a slipped cycle cannot be compared")

    # the model's own static error is taken out of its shape
    settled = model_figure(found, "settled_error_ps", name) * 1e-12
    if abs(model[0] - settled) < abs(step) / 4:
        raise BenchError(f"{name}: the model saw a step of {(model[0] - settled) * 1e12:.1f} ps")
    measured = np.array(errors, dtype=float)
    shape = (np.array(model[:len(errors)]) - settled) / (model[0] - settled)
    rest = 1 - shape
    final = float(np.dot(rest, measured - measured[0] * shape) / np.dot(rest, rest))
    seen = measured[0] - final
    if abs(seen) < abs(step) / 4:
        raise BenchError(f"{name}: the loop saw a step of {seen * 1e12:.1f} ps, too small to compare")
    predicted = final + seen * shape
    return 100 * float(np.max(np.abs(measured - predicted))) / abs(seen), model, final


# -----------------------------------------------------------------------------
# bench model
# -----------------------------------------------------------------------------
def bench_model(runner, vdd, corner):
    params, table, extra = measure(runner, vdd, corner)
    codes = la.pump_table(PUMP_TABLE)

    # reference spur at 800 MHz; its zero-charge offset is the model's static offset
    band, code, vctrl, kvco, icp, _ = lock_setup(params, table, codes, LOCK_RATIO)
    spur, ripple, static = measure_spur(runner, vdd, code, vctrl, kvco, params["r_filter"], params["c1"], params["c2"])
    params["t_static_offset"] = static
    params_path = runner.folder / "params.txt"
    la.write_params(params_path, params, corner)
    print_params(params, extra)
    figures = {}

    # sampled loop over the ratios
    results = {}
    for ratio in la.RATIOS:
        band, code, vctrl, kvco, icp, count_error = lock_setup(params, table, codes, ratio)
        fc, margin = la.sampled_margin(icp, params["r_filter"], params["c1"], params["c2"], kvco,
                                       params["bias_poles_hz"], ratio)
        results[ratio] = (fc, margin)
        figures.update({f"fc_N{ratio}_mhz": fc / 1e6, f"pm_N{ratio}_deg": margin, f"band_N{ratio}": band,
                        f"icp_code_N{ratio}": code, f"vctrl_lock_N{ratio}_v": vctrl,
                        f"kvco_N{ratio}_mhz_per_v": kvco / 1e6, f"search_count_error_N{ratio}": count_error})
    low, high, margin = la.worst_over(results)
    figures.update({"bandwidth_min_mhz": low / 1e6, "bandwidth_max_mhz": high / 1e6, "phase_margin_min_deg": margin})
    show(figures)

    show({"ref_spur_dbc": spur, "ripple_a1_uv": ripple * 1e6, "spur_static_offset_ps": static * 1e12})

    # jitter budget at 800 MHz, judged at the typical corner only
    if corner == "tt":
        band, code, vctrl, kvco, icp, _ = lock_setup(params, table, codes, LOCK_RATIO)
        show(jitter.budget(runner, released_ring(runner, vdd), vdd, params, table, band, code, vctrl, kvco, icp))

    # the logic bench's cases on the same parameters, with the lock and
    # loss-of-lock figures of its ready and frequency-step cases
    cases, found = logic_cases(runner, params_path, corner)
    cases.update(bringup_cases(runner, params_path))

    # model scenarios
    figures = {}
    model_figures(found, figures)
    figures["model_kvco_diff_max_pct"] = model_kvco_difference(runner, params_path, params, table, codes)
    show(figures)
    show(cases)
    show(runner.cpu_figures())


def model_figures(found, figures):
    """Lock time and report cycles at each ratio and the loss-of-lock cycles,
    as the logic run's ready_nN and frequency_step cases print them. Those
    cases run lock_from_reset and lol_after_step as the lock and lol
    scenarios do, on the same time step, so separate runs would repeat them."""
    lock_times, reports = [], []
    for ratio in la.RATIOS:
        lock_times.append(model_figure(found, f"lock_time_n{ratio}_us", "the logic cases"))
        reports.append(model_figure(found, f"lock_report_n{ratio}_cycles", "the logic cases"))
        figures[f"lock_time_N{ratio}_us"] = lock_times[-1]
    flags = []
    for side in ("plus", "minus"):
        flags.append(model_figure(found, f"lol_{side}_cycles", "the logic cases"))
        figures[f"lol_{side}_cycles"] = flags[-1]
    figures.update({"lock_time_max_us": max(lock_times), "lock_report_max_cycles": max(reports),
                    "lol_flag_max_cycles": max(flags)})


def model_kvco_difference(runner, params_path, params, table, codes):
    """Largest difference (%) between the ring block's slope and the loop
    analysis's at each ratio's lock point."""
    worst = 0.0
    for ratio in la.RATIOS:
        band, _, vctrl, kvco, _, _ = lock_setup(params, table, codes, ratio)
        run_model(runner, [f"+params={params_path}", "+scenario=tuning", f"+band={band}", f"+vctrl={vctrl:.6f}"],
                  f"model_tuning_N{ratio}")
        text = (runner.folder / f"model_tuning_N{ratio}.log").read_text()
        match = re.search(r"(?m)^tuning \d+ \S+ (\S+) (\S+)$", text)
        if not match:
            raise BenchError(f"the model printed no tuning line; see model_tuning_N{ratio}.log")
        worst = max(worst, 100 * abs(float(match[2]) / kvco - 1))
    return worst


def logic_cases(runner, params_path, corner):
    """The logic bench's cases on the corner's mismatch allowances, with the
    withheld-edge margins and the case of two edges withheld."""
    narrow, widen, offset = allowances(corner)
    figures, found = case_run(runner, [f"+params={params_path}", "+scenario=logic", f"+window_narrow_ps={narrow}",
                                       f"+window_widen_ps={widen}", f"+offset_adverse_ps={offset}"],
                              "model_logic", "", "logic")

    # the withheld-edge cases' margins, and two edges withheld, which no row binds
    for ratio in (8, 16):
        for tail in ("kept", "peak_late_ps", "peak_early_ps"):
            figures[f"two_withheld_n{ratio}_{tail}"] = model_figure(found, f"two_withheld_n{ratio}_{tail}",
                                                                    "the logic cases")
    figures.update({name: value for name, value in found.items() if name.startswith("withheld_n")})
    figures.update({"window_narrow_ps": narrow, "window_widen_ps": widen, "offset_adverse_ps": offset})
    return figures, found


def bringup_cases(runner, params_path):
    """The C bring-up code's cases on the same parameters, each as a 0/1
    figure, with c_failures and c_cases, checked as the logic cases are."""
    return case_run(runner, [f"+params={params_path}", "+scenario=bringup"], "model_bringup", "c_", "bringup")[0]


def case_run(runner, arguments, name, prefix, kind):
    """A model run of named cases: each case as a 0/1 figure, the count and
    failures under the prefix, and the run's CPU. A model that stops, or a
    summary that does not agree with its case lines, fails the bench."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = run_model(runner, arguments, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (runner.folder / f"{name}.log").read_text()
    cases = re.findall(r"(?m)^case (\w+)\s+(pass|FAIL)\b", text)
    reasons = re.findall(r"(?m)^failed (\w+): (.*)$", text)
    count = model_figure(found, f"{prefix}cases", f"the {kind} cases")
    failures = model_figure(found, f"{prefix}failures", f"the {kind} cases")
    failed = [case for case, verdict in cases if verdict == "FAIL"]
    if not cases or len(cases) != count or len(failed) != failures or [case for case, _ in reasons] != failed:
        raise BenchError(f"the {kind} cases' summary does not agree with their case lines; see {name}.log")
    for case, why in reasons:
        print(f"{kind} case {case} failed: {why}", file=sys.stderr, flush=True)
    label = prefix or f"{kind}_"
    figures = {f"{label}failures": failures, f"{label}cases": count}
    figures.update({f"{label}case_{case}": int(verdict == "pass") for case, verdict in cases})
    figures[f"cpu_{kind}_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return figures, found


# -----------------------------------------------------------------------------
# bench loop: settling run with the oscillator behavioural
# -----------------------------------------------------------------------------
def settle_deck(runner, vdd, params, table, band, code, vctrl, save, error=SETTLE_ERROR, cycles=None,
                limit=SETTLE_STEP):
    """The settling run from a phase error, judged every SETTLE_BATCH
    cycles; given a count of cycles, a plain run of that many."""
    rows = table.rows[band]
    coefficients = np.polyfit(np.array(CONTROL_POINTS) - vctrl, rows, 3)
    c3, c2, c1, c0 = coefficients
    c0 = LOCK_RATIO * F_REF
    poles = list(params["bias_poles_hz"]) + [1e9] * (2 - len(params["bias_poles_hz"]))
    first = 5e-9
    ref_edges = [first + index * PERIOD for index in range((cycles or SETTLE_MAX) + 1)]
    arrival = first + 100e-12 + params["t_refrx"] + error
    lead = (F_REF * (arrival - params["t_div"])) % 1
    stop = ref_edges[-1] + 2e-9
    judged = f"""let cycle = 0
let held = 0
let judged = {pe.LOCK_CYCLES}
let close_at = {first} + (judged + 0.5) * {PERIOD}
stop when time > $&close_at
tran 5p {stop:.5e} 0 {SETTLE_STEP:.4e}
while cycle < {SETTLE_MAX}
  while cycle < judged
    let cycle = cycle + 1
    let ref_at = 0
    let fb_at = 1
    meas tran ref_at when v(ref_clk)={vdd / 2} rise=$&cycle
    let low = ref_at - {PERIOD / 2}
    meas tran fb_at when v(fb)={vdd / 2} rise=1 td=$&low
    if abs(fb_at - ref_at) <= {pe.LOCK_WINDOW}
      let held = held + 1
    else
      let held = 0
    end
  end
  if held >= {pe.LOCK_CYCLES}
    break
  end
  let judged = judged + {SETTLE_BATCH}
  delete all
  let close_at = {first} + (judged + 0.5) * {PERIOD}
  stop when time > $&close_at
  resume
end
echo "settle_stop $&cycle\""""
    plain = f"tran 5p {stop:.5e} 0 {limit:.4e}"
    nodes = {"vss": "0", "fb_mid": "vdd", "miss_arm": "0", "pump_en": "vdd", "vc_preset": "0"}
    return f"""Vdd vdd 0 {vdd}
Vref ref_src 0 {clock(ref_edges, vdd, PERIOD / 2, 200e-12)}
Rref ref_src ref_in 50
{levels('icp', code, len(runner.code_bits), vdd)}
{instance('xrefrx', 'refrx', runner.ports['refrx'], {'vss': '0'})}
{instance('xpfd', 'pfd', runner.ports['pfd'], nodes)}
{instance('xwin', 'lockwin', runner.ports['lockwin'], nodes)}
{instance('xcp', 'cp', runner.ports['cp'], nodes)}
{instance('xlpf', 'lpf', runner.ports['lpf'], {'vss': '0'})}
xosc vdd 0 vctrl fb fx_vco_div fx_p1={poles[0]:.6g} fx_p2={poles[1]:.6g} fx_v0={vctrl:.6f}
+ fx_c0={c0:.9g} fx_c1={c1:.6g} fx_c2={c2:.6g} fx_c3={c3:.6g} fx_ratio={LOCK_RATIO} fx_fref={F_REF:.6g}
+ fx_tdiv={params['t_div']:.6g} fx_lead={lead:.9f} fx_vdd={vdd}
Cfb fb 0 {PFD_INPUT}
.ic v(vctrl)={vctrl:.6f} {' '.join(f'v(xlpf.{node})={vctrl:.6f}' for node in lpf_nodes(runner))}
+ v(xosc.lag1)={vctrl:.6f} v(xosc.lag2)={vctrl:.6f} v(xosc.theta)=0
{detector_state(vdd)}
.options method=trap klu
.control
{SAVE}
{plain if cycles else judged}
wrdata {save} v(ref_clk) v(fb) v(vctrl)
rusage all
.endc"""



def settling_run(runner, vdd, params, table, band, code, vctrl):
    # ngspice pauses every SETTLE_BATCH reference cycles, counts the cycles in
    # a row inside the lock window, and ends the run at 16 of them or at
    # SETTLE_MAX.
    save = runner.folder / "settle.txt"
    text = runner.run("settle", settle_deck(runner, vdd, params, table, band, code, vctrl, save),
                      may_fail=r"(?m)^Error: measure\s+fb_at\s+when\(WHEN\) : out of interval\n")
    columns = read_columns(save)
    ref, fb = edges(columns, "v(ref_clk)", vdd), edges(columns, "v(fb)", vdd)
    cycles = pe.cycle_errors(ref, fb, PERIOD)
    verdict = pe.lock_verdict(cycles)
    first = next((index for index in range(len(cycles))
                  if all(error is not None and abs(error) <= pe.LOCK_WINDOW for _, error in cycles[index:])), None)
    stopped = re.search(r"(?m)^settle_stop (\S+)", text)
    if not stopped:
        raise BenchError("the settling run did not report where it stopped")
    if int(float(stopped[1])) < SETTLE_MAX and not verdict["locked"]:
        raise BenchError(f"the settling run stopped at cycle {stopped[1]} as locked, the bench's verdict differs")
    times = columns["time"]
    tail = times >= ref[-1] - pe.LOCK_CYCLES * PERIOD
    return {"cycles": cycles, "verdict": verdict,
            "settled": cycles[first][0] - cycles[0][0] if first is not None else None,
            "vctrl_final": float(np.mean(columns["v(vctrl)"][tail]))}


def small_step_run(runner, vdd, params, table, band, code, vctrl, arrival):
    """The settling run's loop started in lock, at the band's lock point and
    the zero-charge offset, twice: with fb SMALL_STEP early and without. The
    settling run's first cycle gives the offset of fb's arrival from the one
    set, which the start takes out. The difference of the two runs' cycle
    errors is the step's response without what the start leaves to settle.
    Both run on a SMALL_TSTEP limit, because fb's edges from the fixture are
    placed only to the time step."""
    runs = {}
    for name, shift in (("small", -SMALL_STEP), ("small_zero", 0.0)):
        save = runner.folder / f"{name}.txt"
        error = params["t_static_offset"] + shift - arrival
        runner.run(name, settle_deck(runner, vdd, params, table, band, code, vctrl, save, error, SMALL_CYCLES,
                                     SMALL_TSTEP))
        columns = read_columns(save)
        cycles = pe.cycle_errors(edges(columns, "v(ref_clk)", vdd), edges(columns, "v(fb)", vdd), PERIOD)
        if len(cycles) != SMALL_CYCLES or any(error is None for _, error in cycles):
            raise BenchError(f"the {name} run holds {len(cycles)} cycles, not {SMALL_CYCLES} unslipped")
        runs[name] = [error for _, error in cycles]
    return [stepped - held for stepped, held in zip(runs["small"], runs["small_zero"])]


# -----------------------------------------------------------------------------
# bench loop: ten cycles of the whole core
# -----------------------------------------------------------------------------
def core_deck(runner, vdd, band, code, vctrl, receiver, save):
    """The whole core, released with the pump off. ngspice pauses at
    OPEN_PAUSE, counts the ring over OPEN_SETTLED to the pause and finds the
    last feedback edge, then writes the reference and pump-on into their
    sources and resumes for TRAN_CYCLES reference cycles."""
    core_bits = [port for port in runner.core_ports if re.fullmatch(r"icp\d+", port)]
    if core_bits != runner.code_bits:
        raise BenchError(f"argyle_core carries {core_bits}, the pump {runner.code_bits}")
    nodes = {"vss": "0", "ref_in": "ref_in"}
    ics = " ".join(f"v(xcore.xlpf.{node})={vctrl:.6f}" for node in lpf_nodes(runner))
    half = vdd / 2
    rise = 200e-12

    # a reference edge k cycles after the first, then the pulse back to 0
    points = ["0 0 $&clear 0", f"$&clear_top {vdd}", f"$&clear_end {vdd}", "$&clear_fall 0"]
    schedule = ["let clear = now + 0.5e-9", "if fb_next - ref_period > now", "let clear = fb_next - ref_period + 1e-9",
                "end", f"let clear_top = clear + {rise:.4e}",
                f"let clear_end = clear + {rise + 0.8e-9:.4e}", f"let clear_fall = clear_end + {rise:.4e}"]
    for index in range(TRAN_CYCLES + 1):
        schedule += [f"let edge_{index} = start + {index} * ref_period",
                     f"let top_{index} = edge_{index} + {rise:.4e}",
                     f"let end_{index} = edge_{index} + ref_period / 2",
                     f"let fall_{index} = end_{index} + {rise:.4e}"]
        points += [f"$&edge_{index} 0", f"$&top_{index} {vdd}", f"$&end_{index} {vdd}", f"$&fall_{index} 0"]
    schedule = "\n".join(schedule)
    reference = " ".join(points)
    longest = OPEN_PAUSE + (TRAN_CYCLES + 3) * PERIOD * 1.1
    return f"""Vdd vdd 0 {vdd}
Vref ref_src 0 pwl(0 0 1 0)
Rref ref_src ref_in 50
{levels('ratio', LOCK_RATIO, 5, vdd)}
{levels('band', band, 4, vdd)}
{levels('icp', code, len(runner.code_bits), vdd)}
{levels('trim', TRIM_MID, 6, vdd)}
Vpump pump_en 0 pwl(0 0 1 0)
Vpreset vc_preset 0 0
Ven ring_en 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + EDGE:.4e} {vdd})
Vrst ring_rst 0 pwl(0 {vdd} {RELEASE:.4e} {vdd} {RELEASE + EDGE:.4e} 0)
Varm miss_arm 0 0
Vswap swap 0 0
{instance('xcore', 'argyle_core', runner.core_ports, nodes)}
Cload clk_out 0 {CLOCK_LOAD}
* At ff_cold the operating point of the core drops .ic on vctrl, so a bench
* switch holds vctrl through the operating point and opens 0.5 ns later.
Vsethold sethold 0 pwl(0 1 0.5n 1 0.6n 0)
Vset vset 0 {vctrl:.6f}
Sset vset vctrl sethold 0 sethold
.model sethold sw(vt=0.5 vh=0 ron=1 roff=1e13)
.ic v(vctrl)={vctrl:.6f} {ics}
{detector_state(vdd, "xcore.")}
* With the .ic above, gmin stepping failed at ss_hot for some settled levels,
* and the fallback start then crawled through the transient for over half an
* hour. 1 Tohm from every node to ground (under 2 pA) lets gmin stepping close.
.options method=trap klu rshunt=1e12
.control
{SAVE}

* pump off while the bias and the ring settle
stop when time > {OPEN_PAUSE:.4e}
tran 5p {longest:.5e} 0 {RING_STEP:.4e}
let now = time[length(time) - 1]

* ring period over the settled stretch, and the last feedback edge
meas tran clock_a when v(xcore.vco_div)={half} rise=1 td={OPEN_SETTLED:.4e}
meas tran clock_b when v(xcore.vco_div)={half} rise=2 td={OPEN_SETTLED:.4e}
meas tran clock_c when v(xcore.vco_div)={half} rise=last from={OPEN_SETTLED:.4e} to=$&now
meas tran fb_last when v(fb)={half} rise=last
* The divider's input alternates between two periods, so an even number of
* them is counted.
let periods = 2 * floor((clock_c - clock_a) / (clock_b - clock_a) / 2 + 0.25)
let last = periods + 1
meas tran clock_d when v(xcore.vco_div)={half} rise=$&last td={OPEN_SETTLED:.4e}
let ring_period = (clock_d - clock_a) / periods
let ref_period = {LOCK_RATIO} * ring_period

* The reference runs at the ring's own rate over N, so the run starts in
* frequency lock, and its first edge reaches the detector TRAN_ERROR after the
* next feedback edge that leaves room for the clearing edge and pump-on. The
* clearing edge follows the last feedback edge before that one, to end the dn
* pulse it starts, because the pump would otherwise draw it at pump-on.
let fb_next = fb_last + ref_period
if fb_next < now + 3.5e-9
  let fb_next = fb_next + ref_period
end
let start = fb_next + {TRAN_ERROR - receiver - 100e-12:.5e}
let pump_on = start - 2e-9
let pump_top = pump_on + 100e-12
let stop_at = start + {TRAN_CYCLES} * ref_period + 1e-9
{schedule}
alter @vref[pwl] = [ {reference} ]
alter @vpump[pwl] = [ 0 0 $&pump_on 0 $&pump_top {vdd} ]
echo "open ring_period $&ring_period fb_next $&fb_next pump_on $&pump_on stop $&stop_at"

delete all
stop when time > $&stop_at
resume
wrdata {save} v(xcore.ref_clk) v(fb) v(xcore.vco_div) v(vctrl) i(vdd)
rusage all
.endc"""


def transistor_run(runner, vdd, band, code, vctrl, receiver):
    save = runner.folder / "tran.txt"
    text = runner.run("tran", core_deck(runner, vdd, band, code, vctrl, receiver, save))
    number = r"([-+0-9.eE]+)"
    found = re.search(rf"(?m)^open ring_period {number} fb_next {number} pump_on {number} stop {number}", text)
    if not found:
        raise BenchError("the transistor run did not report its pump-off count")
    ring_period, pump_on = float(found[1]), float(found[3])
    columns = read_columns(save)
    times = columns["time"]
    ref, fb = edges(columns, "v(xcore.ref_clk)", vdd), edges(columns, "v(fb)", vdd)
    ref = [edge for edge in ref if edge > pump_on]
    if len(ref) < TRAN_CYCLES + 1:
        raise BenchError(f"the transistor run holds {len(ref)} reference edges after pump-on, not {TRAN_CYCLES + 1}")
    period = LOCK_RATIO * ring_period
    cycles = pe.cycle_errors(ref + [ref[-1] + period], fb, period)
    errors = [error for _, error in cycles]

    # N VCO periods between feedback edges, one feedback edge a reference cycle
    clocks = edges(columns, "v(xcore.vco_div)", vdd)
    inside = [edge for edge in fb if ref[0] - period / 2 < edge < ref[-1] + period / 2]
    counts = [sum(1 for edge in clocks if a < edge <= b) for a, b in zip(inside, inside[1:])]
    count_ok = int(len(errors) == TRAN_CYCLES + 1 and None not in errors and counts
                   and all(count == LOCK_RATIO for count in counts))
    sign_ok = int(count_ok and abs(errors[-1]) < abs(errors[0]) and (errors[-1] - errors[0]) * errors[0] < 0)

    span = (times >= ref[0]) & (times <= ref[-1])
    power = -np.trapezoid(columns["i(vdd)"][span], times[span]) / (ref[-1] - ref[0]) * vdd
    return {"errors": errors, "count_ok": count_ok, "sign_ok": sign_ok, "power": power, "pump_on": pump_on,
            "running": 1 / ring_period, "period": period}


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def bench_loop(runner, vdd, corner):
    params, table, extra, count_error = measure_loop(runner, vdd, corner)
    codes = la.pump_table(PUMP_TABLE)
    band = next(iter(table.rows))
    code = codes[band]
    vctrl = table.control_for(band, LOCK_RATIO * F_REF)
    kvco = table.slope(band, vctrl)
    icp = lock_gain(params, code)
    params["t_static_offset"] = measure_spur(runner, vdd, code, vctrl, kvco, params["r_filter"], params["c1"],
                                             params["c2"])[2]
    params_path = runner.folder / "params.txt"
    la.write_params(params_path, params, corner)
    print_params(params, extra)
    show({"band": band, "icp_code": code, "icp_ua": (params[f"icp_up_{code}"] + params[f"icp_dn_{code}"]) / 2 * 1e6,
          "icp_lock_ua": icp * 1e6, "kvco_mhz_per_v": kvco / 1e6, "vctrl_lock_v": vctrl,
          "fc_mhz": icp * params["r_filter"] * kvco / (2 * math.pi * LOCK_RATIO) / 1e6,
          "search_count_error": count_error})

    # settling run, oscillator behavioural
    settle = settling_run(runner, vdd, params, table, band, code, vctrl)
    verdict = settle["verdict"]
    show({"settle_locked": verdict["locked"], "settle_cycles": len(settle["cycles"]),
          "settle_us": settle["settled"] * 1e6 if settle["settled"] is not None else float("nan"),
          "settle_final_ps": verdict["final_error"] * 1e12 if verdict["final_error"] is not None else float("nan"),
          "vctrl_settled_v": settle["vctrl_final"]})

    # ten cycles on transistors
    tran = transistor_run(runner, vdd, band, code, settle["vctrl_final"], params["t_refrx"])
    show({"tran_count_ok": tran["count_ok"], "tran_sign_ok": tran["sign_ok"],
          "tran_first_ps": tran["errors"][0] * 1e12 if tran["errors"][0] is not None else float("nan"),
          "tran_last_ps": tran["errors"][-1] * 1e12 if tran["errors"][-1] is not None else float("nan"),
          "power_mw": tran["power"] * 1e3, "tran_free_mhz": tran["running"] / 1e6,
          "tran_ref_period_ns": tran["period"] * 1e9,
          "locked": int(verdict["locked"] and tran["count_ok"] and tran["sign_ok"])})
    record = {"pump_on": tran["pump_on"], "settle": [[edge, error] for edge, error in settle["cycles"]],
              "tran": tran["errors"], "settle_model": [], "tran_model": []}
    (runner.folder / "loop.json").write_text(json.dumps(record, indent=1))

    # the model's response to the same steps
    settle_errors = [error for _, error in settle["cycles"]]
    settle_pct, record["settle_model"], settle_final = step_error(runner, params_path, band, code, SETTLE_ERROR,
                                                                  settle_errors, "model_step_settle")
    tran_pct, record["tran_model"], tran_final = step_error(runner, params_path, band, code, -TRAN_ERROR,
                                                            tran["errors"], "model_step_tran")
    if settle_errors[0] is None:
        raise BenchError("the settling run's first cycle slipped")
    small = small_step_run(runner, vdd, params, table, band, code, vctrl, settle_errors[0] - SETTLE_ERROR)
    small_pct, record["small_model"], small_final = step_error(runner, params_path, band, code, -SMALL_STEP,
                                                               small, "model_step_small")
    record.update({"settle_final": settle_final, "tran_final": tran_final, "small": small,
                   "small_final": small_final})
    (runner.folder / "loop.json").write_text(json.dumps(record, indent=1))
    show({"step_error_pct": max(settle_pct, tran_pct, small_pct), "step_error_settle_pct": settle_pct,
          "step_error_tran_pct": tran_pct, "step_error_small_pct": small_pct,
          "settle_fitted_final_ps": settle_final * 1e12, "tran_fitted_final_ps": tran_final * 1e12,
          "small_fitted_final_ps": small_final * 1e12})
    show(runner.cpu_figures())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["model", "loop"])
    parser.add_argument("--header", default="")
    parser.add_argument("--netlist", default="")
    parser.add_argument("--dir", default="build/bench")
    parser.add_argument("--vdd", default="1.8")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd))
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR", args.dir)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER", args.header)
    netlist = os.environ.get("SIGNOFF_NETLIST", args.netlist)
    try:
        if not header or not netlist:
            raise BenchError("no header or netlist: run under signoff or give --header and --netlist")
        runner = Runner(header, netlist, folder)
        (bench_model if args.bench == "model" else bench_loop)(runner, vdd, corner)
    except (BenchError, la.AnalysisError, pe.MeasureError) as error:
        print(f"argyle_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
