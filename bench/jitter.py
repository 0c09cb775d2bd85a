#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# jitter.py   phase noise and jitter budget at 800 MHz
# -----------------------------------------------------------------------------
"""Called from `argyle_bench.py model` at tt. Run alone as a command bench
(python3 bench/jitter.py) it measures the blocks itself, or takes a parameter
file with --params."""
import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import loop_analysis as la

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------
F_OUT        = 800e6
RATIO        = 16
BAND_LOW     = 10e3
BAND_HIGH    = 25e6
STAGES       = 9

RELEASE      = 1e-9
SETTLE       = 200e-9
SETTLE_STEP  = 50e-12
RECOVER      = 4
KICKS        = 20
KICK_CYCLES  = 2
KICK_CHARGE  = 2e-15
KICK_RAMP    = 5e-12
KICK_FLAT    = 10e-12
STEPS        = 200
STEP_CURRENT = 5e-6
STEP_SETTLE  = 8e-9
STEP_COUNT   = 8e-9
POINTS       = 12
HARMONICS    = 7

NOISE_START  = 10e3
NOISE_STOP   = 1e9
NOISE_DECADE = 5
GRID         = np.geomspace(BAND_LOW, BAND_HIGH, 400)

SAVE = """set wr_singlescale
set wr_vecnames
option numdgt=9"""


class JitterError(la.AnalysisError):
    """A run or an input that the budget cannot use."""


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------
def read_columns(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise JitterError(f"{path} holds no waveform")
    head = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise JitterError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(head) or not np.all(np.isfinite(data)):
        raise JitterError(f"{path}: {len(head)} names against the columns, or a value not a number")
    return {name: data[:, index] for index, name in enumerate(head)}


def crossings(times, values, level, rising=True):
    """Times where values pass level, by linear interpolation."""
    values = values - level if rising else level - values
    index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    share = -values[index] / (values[index + 1] - values[index])
    return times[index] + share * (times[index + 1] - times[index])


# -----------------------------------------------------------------------------
# Ring: impulse sensitivity from kicks and the bias points of one cycle
# -----------------------------------------------------------------------------
def window_frequency(times, values, vdd, start, stop):
    edges = crossings(times, values, vdd / 2)
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) < 3:
        raise JitterError(f"fewer than three edges between {start:.4e} and {stop:.4e} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def isf_schedule(period):
    """Kick centres from the restart, spaced a little over KICK_CYCLES periods
    so that together they cover the cycle."""
    spacing = (KICK_CYCLES + 1 / KICKS) * period
    kicks = [RECOVER * period + index * spacing for index in range(KICKS)]
    return kicks, kicks[-1] + spacing + period


def step_schedule():
    """Windows of the settling run: before the bias steps, after the step into
    vtail, after the step out of vtailp, and after both have gone again."""
    off = RELEASE + SETTLE - STEP_SETTLE - STEP_COUNT
    tail = off - 2 * (STEP_SETTLE + STEP_COUNT)
    header = tail + STEP_SETTLE + STEP_COUNT
    windows = [(tail - STEP_COUNT, tail), (header - STEP_COUNT, header), (off - STEP_COUNT, off),
               (off + STEP_SETTLE, off + STEP_SETTLE + STEP_COUNT)]
    return tail, header, off, windows


def ring_deck(ring, vdd, vctrl, band):
    bits = "\n".join(f"Vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(4))
    return f"Vdd vdd 0 {vdd}\nVctrl vctrl 0 {vctrl:.6f}\n{bits}\n{ring}"


def settle_deck(ring, vdd, vctrl, band, save):
    """The ring released and settled, with a small current step into each
    bias line before the end, and both steps gone again for the last count."""
    tail, header, off, windows = step_schedule()
    stop = RELEASE + SETTLE
    probes = " ".join(f"v(ph{tap})" for tap in range(9))
    step = lambda start: (f"pwl(0 0 {start:.6e} 0 {start + 50e-12:.6e} {STEP_CURRENT:.4g} "  # noqa: E731
                          f"{off:.6e} {STEP_CURRENT:.4g} {off + 50e-12:.6e} 0)")
    return f"""{ring_deck(ring, vdd, vctrl, band)}
Itail 0 vtail {step(tail)}
Iheader vtailp 0 {step(header)}
.options method=trap klu
.control
set filetype=binary
{SAVE}
tran 1p {stop:.6e} {windows[0][0]:.6e} {SETTLE_STEP:.4e}
write settled.raw
wrdata {save} {probes} v(vtail) v(vtailp)
.endc"""


def isf_deck(ring, vdd, vctrl, band, period, state, save):
    """The settled ring restarted from its node voltages, with charge kicks
    into ph0."""
    kicks, stop = isf_schedule(period)
    width = KICK_FLAT + KICK_RAMP
    level = KICK_CHARGE / width
    points = ["0 0"]
    for centre in kicks:
        start = centre - width / 2 - KICK_RAMP / 2
        points += [f"{start:.6e} 0", f"{start + KICK_RAMP:.6e} {level:.6g}",
                   f"{start + KICK_RAMP + KICK_FLAT:.6e} {level:.6g}", f"{start + 2 * KICK_RAMP + KICK_FLAT:.6e} 0"]
    ring = re.sub(r"(?m)^Ven ring_en 0 .*$", f"Ven ring_en 0 {vdd}", ring)
    ring = re.sub(r"(?m)^Vrst ring_rst 0 .*$", "Vrst ring_rst 0 0", ring)
    sets = [f"v({node})={value:.6f}" for node, value in state.items()]
    initial = "\n".join(".ic " + " ".join(sets[start:start + 6]) for start in range(0, len(sets), 6))
    probes = " ".join(f"v(ph{tap})" for tap in range(9))
    return f"""{ring_deck(ring, vdd, vctrl, band)}
{initial}
Ikick 0 ph0 pwl({' '.join(points)})
.options method=trap klu
.control
{SAVE}
save {probes} v(vtail) v(vtailp)
tran 1p {stop:.6e} 0 {period / STEPS:.4e}
wrdata {save} {probes} v(vtail) v(vtailp)
.endc"""


def settled_state(path):
    """Node voltages at the end of the settling run, without branch currents
    and the models' own inner nodes."""
    vectors = read_raw(path)
    state = {}
    for name, values in vectors.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if match and "#" not in match[1] and match[1] != "0":
            state[match[1]] = float(values[-1])
    if "ph0" not in state:
        raise JitterError(f"{path} holds no ph0")
    return state


def kick_shifts(edges, kicks, period):
    """Time shift of the ring after each kick: every tap's edges fitted as one
    period with a slow drift, an offset per tap and a step at each kick.
    Edges within 1.5 periods after a kick are left out."""
    rows, times = [], []
    kicks = np.asarray(kicks)
    origin = kicks[0]
    for tap, tap_edges in enumerate(edges):
        if not len(tap_edges):
            raise JitterError(f"tap {tap} has no edge in the kicked run")
        for edge in tap_edges:
            if np.any((edge > kicks - 0.1 * period) & (edge < kicks + 1.5 * period)):
                continue
            # counted from the tap's own first edge, so that no tap sits near
            # half a period from the origin, where the kicks' steps would flip
            # the rounding
            count = round((edge - tap_edges[0]) / period)
            row = np.zeros(9 + 2 + len(kicks))
            row[tap] = 1
            row[9], row[10] = count, count * count
            row[11:] = edge > kicks
            rows.append(row)
            times.append(edge - origin)
    rows, times = np.array(rows), np.array(times)
    if len(times) < 3 * len(kicks):
        raise JitterError(f"{len(times)} clean edges for {len(kicks)} kicks")
    fit, *_ = np.linalg.lstsq(rows, times, rcond=None)
    residual = times - rows @ fit
    return fit[11:], fit[9], fit[10], float(np.sqrt(np.mean(residual ** 2)))


def bias_gains(columns, vdd):
    """Frequency against vtail and vtailp from the settling run's steps. The
    plates still drift, so the frequency without steps is taken as a line
    through the first and last windows."""
    times = columns["time"]
    _, _, _, windows = step_schedule()
    states = []
    for start, stop in windows:
        span = (times >= start) & (times <= stop)
        frequency = np.mean([window_frequency(times, columns[f"v(ph{tap})"], vdd, start, stop) for tap in range(9)])
        states.append([float(np.mean(columns[f"v({node})"][span])) for node in ("vtail", "vtailp")]
                      + [float(frequency), (start + stop) / 2])
    states = np.array(states)
    base = lambda moment, column: np.interp(moment, states[[0, 3], 3], states[[0, 3], column])  # noqa: E731
    moves = np.array([[state[column] - base(state[3], column) for column in range(3)] for state in states[1:3]])
    try:
        gains = np.linalg.solve(moves[:, :2], moves[:, 2])
    except np.linalg.LinAlgError:
        raise JitterError("the bias steps do not separate vtail from vtailp") from None
    return float(gains[0]), float(gains[1])


def measure_isf(runner, ring, vdd, vctrl, band, f_guess):
    period_guess = 1 / f_guess
    steps = runner.folder / "jitter_steps.txt"
    runner.run("jitter_settle", settle_deck(ring, vdd, vctrl, band, steps))
    k_tail, k_header = bias_gains(read_columns(steps), vdd)
    state = settled_state(runner.folder / "settled.raw")
    save = runner.folder / "jitter_isf.txt"
    runner.run("jitter_isf", isf_deck(ring, vdd, vctrl, band, period_guess, state, save))
    columns = read_columns(save)
    times = columns["time"]
    kicks, _ = isf_schedule(period_guess)

    # excess phase of each kick, advance positive
    edges = [crossings(times, columns[f"v(ph{tap})"], vdd / 2) for tap in range(9)]
    edges = [tap[tap > 1.5 * period_guess] for tap in edges]
    ph0 = edges[0]
    if len(ph0) < KICKS * KICK_CYCLES:
        raise JitterError(f"the kicked ring holds {len(ph0)} ph0 edges over the kicks")
    shifts, period, _, residual = kick_shifts(edges, kicks, float(np.median(np.diff(ph0))))
    phases = []
    for centre in kicks:
        prior = ph0[ph0 < centre - KICK_FLAT]
        if not len(prior):
            raise JitterError("no ph0 edge before a kick")
        phases.append(2 * math.pi * ((centre - prior[-1]) / period % 1))

    # bias points over one cycle before the first kick
    start = ph0[ph0 < kicks[0] - period][-1]
    moments = start + period * np.arange(POINTS) / POINTS
    nodes = [f"ph{tap}" for tap in range(9)] + ["vtail", "vtailp"]
    points = [{node: float(np.interp(moment, times, columns[f"v({node})"])) for node in nodes} for moment in moments]
    return {"period": period, "phases": np.array(phases), "shifts": -2 * math.pi * np.asarray(shifts) / period,
            "charge": KICK_CHARGE, "residual": residual, "k_tail": k_tail, "k_header": k_header,
            "points": points, "point_phases": 2 * math.pi * np.arange(POINTS) / POINTS}


# -----------------------------------------------------------------------------
# Noise runs
# -----------------------------------------------------------------------------
def read_raw(path):
    """Vectors of an ngspice binary raw file of real data."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise JitterError(f"{path} is not a binary raw file")
    head = data[:marker].decode(errors="replace")
    count = re.search(r"No\. Variables:\s*(\d+)", head)
    length = re.search(r"No\. Points:\s*(\d+)", head)
    if not count or not length or "complex" in head.split("Variables:")[0]:
        raise JitterError(f"{path}: no variable count, or complex data")
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", head.split("Variables:")[-1])
    count, length = int(count[1]), int(length[1])
    if len(names) != count:
        raise JitterError(f"{path}: {len(names)} names for {count} variables")
    body = data[marker + 8:]
    if len(body) != 8 * count * length:
        raise JitterError(f"{path}: {len(body)} bytes of data, not {8 * count * length}")
    values = np.frombuffer(body, dtype="<f8")
    values = values.reshape(length, count)
    if not np.all(np.isfinite(values)):
        raise JitterError(f"{path}: a noise density is not a number")
    return {name: values[:, index] for index, name in enumerate(names)}


def spectrum(vectors, path):
    frequency = next((vectors[name] for name in vectors if name.lower() == "frequency"), None)
    total = next((vectors[name] for name in vectors if "onoise_spectrum" in name.lower()), None)
    if frequency is None or total is None:
        raise JitterError(f"{path}: no frequency or onoise_spectrum")
    return frequency, total ** 2


def flicker_parts(vectors):
    """Each device's flicker density squared, by device."""
    parts = {}
    for name, values in vectors.items():
        match = re.fullmatch(r"(?:v\()?onoise\.(.+)\.1overf\)?", name, flags=re.I)
        if match and np.any(values > 0):
            parts[match[1]] = values ** 2
    return parts


def held(prefix, nodes, values):
    return "\n".join(f"Vh{prefix}{node} {prefix}{node} 0 dc {values[node]:.6f}" for node in nodes)


def noise_runs(lines, runs):
    """One .noise a run: (lines before it, output, file, lines after it)."""
    lines += [".options method=trap", ".control", "set filetype=binary"]
    for before, output, name, after in runs:
        lines += before + [f"noise v({output}) vin dec {NOISE_DECADE} {NOISE_START:.4g} {NOISE_STOP:.4g} 1",
                           "setplot noise1", f"write {name}.raw", "destroy all"] + after
    return "\n".join(lines + [".endc"])


def common(vdd, band):
    return [f"Vdd vdd 0 {vdd}", "Vin nin 0 dc 0 ac 1", "Rin nin 0 1k",
            "\n".join(f"Vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(4))]


def ring_noise_deck(ports, vdd, band, isf):
    """The ring held at each bias point of the cycle; the output current of
    ph0's stage into its held level, and the capacitance of ph0."""
    taps = [f"ph{tap}" for tap in range(9)]
    first = isf["points"][0]
    nodes = {"vss": "0", "ring_en": "vdd", "ring_rst": "0", "vtail": "svtail", "vtailp": "svtailp",
             **{tap: f"s{tap}" for tap in taps}, "ph0": "sout"}
    lines = common(vdd, band) + [
        call("xsring", "ring", ports["ring"], nodes), held("s", taps[1:] + ["vtail", "vtailp"], first),
        f"Vhsph0 sph0 0 dc {first['ph0']:.6f} ac 1", "Vsense sph0 sout 0", "Hring nring 0 Vsense 1"]
    runs = []
    for index, point in enumerate(isf["points"]):
        runs.append(([f"alter vhs{node} dc = {point[node]:.6f}" for node in taps + ["vtail", "vtailp"]],
                     "nring", f"noise_ring_{index}",
                     ["ac lin 1 100meg 100meg", "let node = abs(imag(i(vsense))) / (2 * pi * 100e6)",
                      f'echo "node_c_{index} = $&node"', "destroy all"]))
    return noise_runs(lines, runs)


def loop_noise_deck(ports, vdd, band, code, vctrl, isf):
    """vbias into a held ring as frequency noise through the measured gains,
    the pump with both switches on as in the reset pulse, and the filter with
    the idle pump and the bias input, vctrl held only at DC."""
    width = len([port for port in ports["cp"] if re.fullmatch(r"icp\d+", port)])
    taps = [f"ph{tap}" for tap in range(9)]
    load = {"vss": "0", "ring_en": "vdd", "ring_rst": "0", "vtail": "bvtail", "vtailp": "bvtailp",
            **{tap: f"b{tap}" for tap in taps}}
    pump = {"vss": "0", "up": "vdd", "upb": "0", "dn": "vdd", "dnb": "0", "pump_en": "vdd", "cut": "0",
            "vc_preset": "0", "vctrl": "pvctrl"}
    idle = {**pump, "up": "0", "upb": "vdd", "dn": "0", "dnb": "vdd", "vctrl": "fvctrl"}
    lines = common(vdd, band) + [
        "\n".join(f"Vicp{bit} icp{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(width)),
        "* vbias",
        f"Vbctrl bvctrl 0 {vctrl:.6f}",
        call("xbvbias", "vbias", ports["vbias"], {"vss": "0", "vctrl": "bvctrl", "vtail": "bvtail",
                                                   "vtailp": "bvtailp"}),
        call("xbring", "ring", ports["ring"], load), held("b", taps, isf["points"][0]),
        f"Etail nbt 0 bvtail 0 {isf['k_tail']:.6g}", f"Eheader nbias nbt bvtailp 0 {isf['k_header']:.6g}",
        "* pump",
        call("xpcp", "cp", ports["cp"], pump),
        f"Vpctrl npc 0 {vctrl:.6f}", "Vpsense npc pvctrl 0", "Hpump npump 0 Vpsense 1",
        "* filter",
        call("xfcp", "cp", ports["cp"], idle),
        call("xflpf", "lpf", ports["lpf"], {"vss": "0", "vctrl": "fvctrl"}),
        call("xfvbias", "vbias", ports["vbias"], {"vss": "0", "vctrl": "fvctrl", "vtail": "fvtail",
                                                   "vtailp": "fvtailp"}),
        f"Vfhold nfh 0 {vctrl:.6f}", "Rfhold nfh fvctrl 1e9"]
    return noise_runs(lines, [([], "nbias", "noise_bias", []), ([], "npump", "noise_pump", []),
                              ([], "fvctrl", "noise_filter", [])])


def call(name, cell, ports, nodes):
    return f"{name} " + " ".join(nodes.get(port, port) for port in ports) + f" {cell}"


# -----------------------------------------------------------------------------
# Impulse sensitivity
# -----------------------------------------------------------------------------
def fit_isf(phases, values, harmonics=HARMONICS):
    """Fourier series of a periodic function sampled at scattered phases, by
    least squares. Returns a callable of phase."""
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1 or not np.all(np.isfinite(phases)) \
            or not np.all(np.isfinite(values)):
        raise JitterError("phases and values are not two equal rows of numbers")
    if len(phases) < 2 * harmonics + 1:
        raise JitterError(f"{len(phases)} kicks cannot fit {harmonics} harmonics")
    gaps = np.diff(np.sort(np.append(phases % (2 * math.pi), phases[np.argmin(phases % (2 * math.pi))]
                                     % (2 * math.pi) + 2 * math.pi)))
    if gaps.max() > 2 * math.pi / harmonics:
        raise JitterError(f"the kicks leave a gap of {math.degrees(gaps.max()):.0f} degrees in the cycle")
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    coefficients = np.linalg.lstsq(np.array(columns).T, values, rcond=None)[0]

    def isf(phase):
        phase = np.asarray(phase, dtype=float)
        result = coefficients[0] * np.ones_like(phase)
        for order in range(1, harmonics + 1):
            result = result + coefficients[2 * order - 1] * np.cos(order * phase) \
                + coefficients[2 * order] * np.sin(order * phase)
        return result

    return isf


def isf_moments(isf, count=720):
    """Mean and rms of a periodic function over one cycle."""
    grid = 2 * math.pi * np.arange(count) / count
    values = isf(grid)
    return float(np.mean(values)), float(np.sqrt(np.mean(values ** 2)))


# -----------------------------------------------------------------------------
# Phase noise of the sources
# -----------------------------------------------------------------------------
def ring_phase_noise(frequency, isf, point_phases, white, flicker, stages=STAGES):
    """Single-sided excess phase density (rad^2/Hz) of the free ring.

    isf gives the excess phase per coulomb injected at a phase, white the
    white current density (A^2/Hz) at each bias point, flicker a list of one
    device's flicker density at each point against frequency. White noise is
    cyclostationary and uncorrelated between points, so it weights the ISF
    squared; each device's flicker is one slow source modulated over the
    cycle, so it weights the ISF's mean with its own envelope."""
    frequency = np.asarray(frequency, dtype=float)
    gains = isf(np.asarray(point_phases))
    white_rate = float(np.mean(gains ** 2 * np.asarray(white)))
    flicker_rate = np.zeros_like(frequency)
    for density in flicker:
        density = np.asarray(density)
        mean = np.mean(gains[:, None] * np.sqrt(density), axis=0)
        flicker_rate = flicker_rate + mean ** 2
    return stages * (white_rate + flicker_rate) / (2 * math.pi * frequency) ** 2


def integrate_jitter(frequency, phase_density, carrier=F_OUT, low=BAND_LOW, high=BAND_HIGH):
    """rms time jitter (s) of a single-sided phase density over low to high."""
    frequency, phase_density = np.asarray(frequency, dtype=float), np.asarray(phase_density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != phase_density.shape or len(frequency) < 2:
        raise JitterError("frequency and phase density are not two equal rows")
    if not np.all(np.isfinite(phase_density)) or np.any(phase_density < 0):
        raise JitterError("a phase density is negative or not a number")
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise JitterError(f"the density covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                          f"not {low:.3g} to {high:.3g} Hz")
    inside = (frequency >= low * 0.9999) & (frequency <= high * 1.0001)
    variance = np.trapezoid(phase_density[inside], frequency[inside])
    return math.sqrt(variance) / (2 * math.pi * carrier)


def on_grid(frequency, density, grid=GRID):
    """Log-log interpolation of a density onto the offset grid."""
    frequency, density = np.asarray(frequency), np.maximum(np.asarray(density), 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


# -----------------------------------------------------------------------------
# Loop shaping
# -----------------------------------------------------------------------------
def loop_gain(frequency, icp, r_filter, c1, c2, kvco, poles, ratio=RATIO):
    a, b, c = la.loop_matrices(r_filter, c1, c2, kvco, poles, ratio)
    return np.array([la.continuous_gain(value, icp, a, b, c) for value in np.atleast_1d(frequency)])


def bias_response(frequency, poles):
    response = np.ones(len(np.atleast_1d(frequency)), dtype=complex)
    for pole in poles:
        response = response / (1 + 1j * np.atleast_1d(frequency) / pole)
    return response


# -----------------------------------------------------------------------------
# Edges of the receiver, detector, divider and output buffer
# -----------------------------------------------------------------------------
EDGE_RATIO   = 8
EDGE_OFFSET  = 1e-9
MIN_CURRENT  = 1e-6
EDGE_DECADE  = 3

# name: instances, output node, span before the output edge, earliest output edge, edge rate
EDGE_PATHS = {
    "receiver":    (["xerx"], "eref_clk", 0.3e-9, 0.5e-9, la.F_REF),
    "detector_up": (["xepfd"], "eup", 0.3e-9, 0.5e-9, la.F_REF),
    "detector_dn": (["xepfd"], "edn", 0.3e-9, 0.5e-9, la.F_REF),
    "divider":     (["xerestore", "xediv"], "efb", 0.3e-9, 2e-9, la.F_REF),
    "output":      (["xerestore", "xeobuf"], "eclk", 0.7e-9, 2e-9, F_OUT),
}


def edge_deck(ports, vdd, t_refrx):
    """The edge paths as the benches drive them: the receiver into the
    detector, whose fb edge follows a nanosecond later so that the two
    paths switch apart, and a ring tap through the restorer into the divider
    and the output buffer."""
    period = 1 / F_OUT
    ref_edge = 1e-9
    fb_edge = ref_edge + t_refrx + EDGE_OFFSET
    stop = 2e-9 + 1.5 * EDGE_RATIO * period
    detector = {"vss": "0", "ref_clk": "eref_clk", "fb": "efb_in", "fb_mid": "vdd", "miss_arm": "0", "up": "eup", "upb": "eupb",
                "dn": "edn", "dnb": "ednb", "miss": "emiss", "cut": "ecut"}
    nodes = {
        "xerx": ("refrx", {"vss": "0", "ref_in": "eref_in", "ref_clk": "eref_clk"}),
        "xepfd": ("pfd", detector),
        "xewin": ("lockwin", {"vss": "0", "up": "eup", "dn": "edn", "early": "eearly", "late": "elate"}),
        "xerestore": ("restore", {"vss": "0", "ph_a": "etap_in", "ph_b": "etap_in", "vco_div": "ediv",
                                  "vco_out": "eout"}),
        "xediv": ("div", {"vss": "0", "vco_div": "ediv", "fb": "efb", "fb_mid": "efb_mid",
                          **{f"ratio{bit}": "vdd" if EDGE_RATIO >> bit & 1 else "0" for bit in range(5)}}),
        "xeobuf": ("obuf", {"vss": "0", "vco_out": "eout", "clk_out": "eclk", "trim5": "0",
                            **{f"trim{bit}": "vdd" if 16 >> bit & 1 else "0" for bit in range(5)}}),
    }
    lines = [f"Vdd vdd 0 {vdd}",
             f"Veref eref_src 0 pwl(0 0 {ref_edge:.4e} 0 {ref_edge + 200e-12:.4e} {vdd})", "Reref eref_src eref_in 50",
             f"Vefb efb_src 0 pwl(0 0 {fb_edge:.4e} 0 {fb_edge + 100e-12:.4e} {vdd})", "Refb efb_src efb_in 200",
             f"Vetap etap 0 pulse(0.05 {vdd - 0.05} 0.5n 150p 150p {period / 2 - 150e-12:.4e} {period:.4e})",
             "Retap etap etap_in 500",
             "Ceup eup 0 4f", "Cedn edn 0 4f", "Cefb efb 0 4f", "Celk eclk 0 200f"]
    lines += [call(name, cell, ports[cell], mapping) for name, (cell, mapping) in nodes.items()]
    return "\n".join(lines) + f"""
.options method=trap
.control
set filetype=binary
tran 1p {stop:.5e} 0 20p
write edges.raw
.endc""", {name: cell for name, (cell, _) in nodes.items()}, {name: mapping for name, (_, mapping) in nodes.items()}


def edge_nodes(lookup, times, vdd, instances, output, span, earliest, mappings):
    """The nodes of a path that pass mid-supply within span before the first
    rising edge of its output after earliest, each at its last crossing:
    (node, moment, slope, instance). The span holds every node that switches
    on the way to the edge, and may hold some that switch beside it."""
    rising = crossings(times, lookup[output], vdd / 2)
    rising = rising[rising > earliest]
    if not len(rising):
        raise JitterError(f"no rising edge of {output} in the edge run")
    end = rising[0]
    found, seen = [], set()
    for instance in instances:
        names = [key for key in lookup if key.startswith(instance + ".")]
        names += [node for node in mappings[instance].values() if node not in ("0", "vdd")]
        for name in names:
            wave = lookup.get(name)
            if wave is None or name in seen:
                continue
            moments = np.concatenate([crossings(times, wave, vdd / 2, way) for way in (True, False)])
            moments = moments[(moments > end - span) & (moments <= end + 1e-15)]
            if not len(moments):
                continue
            seen.add(name)
            moment = float(moments.max())
            index = np.searchsorted(times, moment)
            slope = abs(float((wave[index] - wave[index - 1]) / (times[index] - times[index - 1])))
            found.append((name, moment, slope, instance))
    return found


def held_deck(ports, vdd, cells, mappings, instances, targets, lookup, times, path):
    """One copy of the path's instances with every node held through a
    sensing source. For each target node the holds move to the voltages at
    its crossing, and .noise reads the current into it."""
    lines = [f"Vdd vdd 0 {vdd}", "Vin nin 0 dc 0 ac 1", "Rin nin 0 1k"]
    held = {}
    for instance in instances:
        cell = cells[instance]
        mapping = {port: (node if node in ("0", "vdd") else f"k_{node}") for port, node in mappings[instance].items()}
        lines.append(call(f"xk{instance}", cell, ports[cell], mapping))
        for port, node in mappings[instance].items():
            if node not in ("0", "vdd"):
                held[node] = mapping[port]
        for key in lookup:
            if key.startswith(instance + "."):
                held[key] = f"xk{instance}" + key[len(instance):]
    number = {}
    for index, (source, node) in enumerate(held.items()):
        number[source] = index
        lines += [f"Vh{index} h{index} 0 dc {float(lookup[source][0]):.6f}", f"Vs{index} h{index} {node} 0",
                  f"Hs{index} n{index} 0 Vs{index} 1"]
    control = [".options method=trap", ".control", "set filetype=binary"]
    for index, (name, moment, _, _) in enumerate(targets):
        control += [f"alter vh{number[source]} dc = {float(np.interp(moment, times, lookup[source])):.6f}"
                    for source in held]
        control += ["op", f'echo "current_{index} = $&i(vs{number[name]})"', "destroy all",
                    f"noise v(n{number[name]}) vin dec {EDGE_DECADE} {NOISE_START:.4g} {NOISE_STOP:.4g} 1",
                    "setplot noise1", f"write {path}_{index}.raw", "destroy all"]
    return "\n".join(lines + control + [".endc"])


def measure_edges(runner, ports, vdd, t_refrx):
    """Time noise of each edge path: the noise current into each switching
    node, held at its crossing, integrated over the node's transition and
    divided by the current that drives it. Nodes are taken as independent."""
    deck, cells, mappings = edge_deck(ports, vdd, t_refrx)
    runner.run("jitter_edges", deck)
    vectors = read_raw(runner.folder / "edges.raw")
    times = vectors["time"]
    lookup = {name[2:-1].lower(): values for name, values in vectors.items()
              if name.startswith("v(") and "#" not in name}
    result = {}
    for path, (instances, output, span, earliest, rate) in EDGE_PATHS.items():
        targets = edge_nodes(lookup, times, vdd, instances, output, span, earliest, mappings)
        text = runner.run(f"jitter_edges_{path}",
                          held_deck(ports, vdd, cells, mappings, instances, targets, lookup, times, path))
        density, counted = 0.0, 0
        for index, (name, _, slope, _) in enumerate(targets):
            match = re.search(rf"(?m)^current_{index} = (\S+)", text)
            if not match:
                raise JitterError(f"no current into {name} on the {path} path")
            current = abs(float(match[1]))
            if current < MIN_CURRENT:
                # a node moved only through a capacitor carries no current of its own
                continue
            vectors = read_raw(runner.folder / f"{path}_{index}.raw")
            frequency, total = spectrum(vectors, f"{path}_{index}")
            parts = flicker_parts(vectors)
            flicker = sum(parts.values()) if parts else np.zeros_like(total)
            white = max(float(total[-1] - flicker[-1]), 0.0)
            transition = vdd / slope
            density = density + (transition / current) ** 2 * flicker + white * transition / current ** 2 / rate
            counted += 1
        if not counted:
            raise JitterError(f"no switching node with its own current on the {path} path")
        result[path] = {"frequency": frequency, "time": density, "nodes": counted, "rate": rate}
    return result


# -----------------------------------------------------------------------------
# Budget
# -----------------------------------------------------------------------------
def isf_band(table):
    """The band whose mid-window frequency is nearest 800 MHz, and the
    control level that gives 800 MHz on it (mid-window when out of reach)."""
    middle = table.points[len(table.points) // 2]
    band = min(table.rows, key=lambda band: abs(table.frequency(band, middle) - F_OUT))
    try:
        vctrl = table.control_for(band, F_OUT)
    except la.AnalysisError:
        vctrl = middle
    return band, vctrl


def noise_files(runner, names):
    found = {}
    for name in names:
        path = runner.folder / f"{name}.raw"
        if not path.exists():
            raise JitterError(f"the noise run wrote no {path.name}")
        found[name] = read_raw(path)
    return found


def budget(runner, ring, vdd, params, table, band, code, vctrl, kvco, icp):
    """Phase noise of each source at 800 MHz in the closed loop, its rms jitter
    from 10 kHz to 25 MHz, and the total. Writes phase_noise.csv."""
    ports = runner.ports
    isf_at, isf_vctrl = isf_band(table)
    isf = measure_isf(runner, ring, vdd, isf_vctrl, isf_at, table.frequency(isf_at, isf_vctrl))
    edges = measure_edges(runner, ports, vdd, float(params["t_refrx"]))
    text = runner.run("jitter_ring_noise", ring_noise_deck(ports, vdd, isf_at, isf))
    runner.run("jitter_loop_noise", loop_noise_deck(ports, vdd, isf_at, code, vctrl, isf))
    node = [re.search(rf"(?m)^node_c_{index} = (\S+)", text) for index in range(POINTS)]
    if not all(node):
        raise JitterError("the noise run did not report the capacitance of ph0 at every point")
    charge = vdd * float(np.mean([float(match[1]) for match in node]))

    # ring: ISF per coulomb, white and flicker densities at each bias point
    gains = isf["shifts"] / isf["charge"]
    isf_fit = fit_isf(isf["phases"], gains)
    names = [f"noise_ring_{index}" for index in range(POINTS)]
    ring_runs = noise_files(runner, names)
    white, flicker = [], {}
    for index, name in enumerate(names):
        frequency, total = spectrum(ring_runs[name], name)
        parts = flicker_parts(ring_runs[name])
        flicker_sum = sum(parts.values()) if parts else np.zeros_like(total)
        white.append(float(max(total[-1] - flicker_sum[-1], 0.0)))
        for device, density in parts.items():
            flicker.setdefault(device, [np.zeros_like(GRID) for _ in names])[index] = on_grid(frequency, density)
    ring_free = ring_phase_noise(GRID, isf_fit, isf["point_phases"], white, list(flicker.values()))

    # vbias as frequency noise
    frequency, bias = spectrum(noise_files(runner, ["noise_bias"])["noise_bias"], "noise_bias")
    bias_free = on_grid(frequency, bias) / GRID ** 2

    # loop
    r_filter, c1, c2 = float(params["r_filter"]), float(params["c1"]), float(params["c2"])
    poles = [float(pole) for pole in np.atleast_1d(params["bias_poles_hz"])]
    gain = loop_gain(GRID, icp, r_filter, c1, c2, kvco, poles)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(RATIO * gain / (1 + gain)) ** 2

    # pump during the reset pulse, filter and idle pump at vctrl
    frequency, pump = spectrum(noise_files(runner, ["noise_pump"])["noise_pump"], "noise_pump")
    duty = float(params["t_rst"]) * la.F_REF
    pump_in = (2 * math.pi / icp) ** 2 * duty * on_grid(frequency, pump)
    frequency, filtered = spectrum(noise_files(runner, ["noise_filter"])["noise_filter"], "noise_filter")
    vco_gain = np.abs(kvco * bias_response(GRID, poles) / GRID) ** 2
    filter_free = vco_gain * on_grid(frequency, filtered)

    # edges as time noise at the detector, and at the output
    edge = {path: on_grid(found["frequency"], found["time"]) for path, found in edges.items()}
    detector_in = (2 * math.pi * la.F_REF) ** 2
    sources = {
        "ring": ring_free * high_pass,
        "bias": bias_free * high_pass,
        "pump": pump_in * low_pass,
        "filter": filter_free * high_pass,
        "reference": detector_in * edge["receiver"] * low_pass,
        "detector": detector_in * (edge["detector_up"] + edge["detector_dn"]) * low_pass,
        "divider": detector_in * edge["divider"] * low_pass,
        "output": (2 * math.pi * F_OUT) ** 2 * edge["output"],
    }
    total = sum(sources.values())
    figures = {"jitter_rms_ps": integrate_jitter(GRID, total) * 1e12}
    for name, density in sources.items():
        figures[f"jitter_{name}_ps"] = integrate_jitter(GRID, density) * 1e12
    mean, rms = isf_moments(isf_fit)
    white_free = ring_phase_noise(GRID, isf_fit, isf["point_phases"], white, [])
    at_1mhz = lambda density: 10 * math.log10(float(np.interp(1e6, GRID, density)) / 2)  # noqa: E731
    figures.update({
        "ring_pn_1mhz_dbc": at_1mhz(ring_free + bias_free),
        "ring_pn_devices_1mhz_dbc": at_1mhz(ring_free),
        "ring_pn_white_1mhz_dbc": at_1mhz(white_free),
        "isf_band": isf_at, "isf_vctrl_v": isf_vctrl, "isf_period_ps": isf["period"] * 1e12,
        "node_charge_fc": charge * 1e15, "kick_share_pct": 100 * isf["charge"] / charge,
        "isf_dc": mean * charge, "isf_rms": rms * charge, "isf_fit_residual_fs": isf["residual"] * 1e15,
        "bias_gain_tail_mhz_per_v": isf["k_tail"] / 1e6, "bias_gain_header_mhz_per_v": isf["k_header"] / 1e6,
        "pump_duty_pct": 100 * duty,
    })
    for path, found in edges.items():
        figures[f"edge_{path}_fs"] = math.sqrt(float(np.trapezoid(edge[path], GRID))) * 1e15
        figures[f"edge_{path}_nodes"] = found["nodes"]

    with open(runner.folder / "phase_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", "ring_free"] + list(sources) + ["total"])
        for index, offset in enumerate(GRID):
            writer.writerow([f"{offset:.6g}", f"{(ring_free + bias_free)[index] / 2:.6e}"]
                            + [f"{density[index] / 2:.6e}" for density in sources.values()]
                            + [f"{total[index] / 2:.6e}"])
    return figures


# -----------------------------------------------------------------------------
# Alone, as a command bench
# -----------------------------------------------------------------------------
def main():
    import argyle_bench as bench

    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default="", help="a parameter file of bench model at this corner")
    args = parser.parse_args()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/jitter")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        header, netlist = os.environ.get("SIGNOFF_HEADER", ""), os.environ.get("SIGNOFF_NETLIST", "")
        if not header or not netlist:
            raise JitterError("no header or netlist: run under signoff")
        runner = bench.Runner(header, netlist, folder)
        if args.params:
            values = la.read_params(args.params)
            params = {name: [float(word) for word in words] if len(words) > 1 else
                      (words[0] if name == "corner" else float(words[0])) for name, words in values.items()}
            rows = {band: params[f"band_f_{band}"] for band in range(la.BANDS) if f"band_f_{band}" in params}
            table = la.BandTable(params["vctrl_points"], rows)
        else:
            params, table, _ = bench.measure(runner, vdd, corner)
        params["bias_poles_hz"] = np.atleast_1d(params["bias_poles_hz"]).tolist()
        codes = la.pump_table(bench.PUMP_TABLE)
        band, code, vctrl, kvco, icp, _ = bench.lock_setup(params, table, codes, RATIO)
        figures = budget(runner, bench.released_ring(runner, vdd), vdd, params, table, band, code, vctrl, kvco, icp)
        bench.show({**figures, **runner.cpu_figures()})
    except (la.AnalysisError, bench.BenchError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
