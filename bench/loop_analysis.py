# -----------------------------------------------------------------------------
# loop_analysis.py   band search, pump table and sampled-loop margin
# -----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.linalg import expm
from scipy.optimize import brentq, least_squares

F_REF      = 50e6
RATIOS     = range(8, 17)
BANDS      = 16
CODES      = 32
SEARCH_MID = 8


class AnalysisError(ValueError):
    """An input the analysis cannot use."""


def _positive(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise AnalysisError(f"{name} = {value!r} is not a positive number")
    return float(value)


# -----------------------------------------------------------------------------
# Band curves
# -----------------------------------------------------------------------------
class BandTable:
    """Each band's measured frequency over the control points, as a spline.
    Rows are a list of every band or a dict of the bands that were measured."""

    def __init__(self, points, rows):
        self.points = [float(point) for point in points]
        if len(self.points) < 3 or any(b <= a for a, b in zip(self.points, self.points[1:])):
            raise AnalysisError(f"control points {points!r} are not three or more rising values")
        if isinstance(rows, dict):
            if not rows or any(band not in range(BANDS) for band in rows):
                raise AnalysisError(f"bands {sorted(rows)} are not a selection of 0 to {BANDS - 1}")
        elif len(rows) != BANDS:
            raise AnalysisError(f"{len(rows)} bands in the table, not {BANDS}")
        else:
            rows = dict(enumerate(rows))
        self.rows, self.splines = {}, {}
        for band, row in sorted(rows.items()):
            if len(row) != len(self.points):
                raise AnalysisError(f"band {band} has {len(row)} values for {len(self.points)} points")
            for value in row:
                _positive(f"band {band} frequency", value)
            self.rows[band] = [float(value) for value in row]
            self.splines[band] = CubicSpline(self.points, self.rows[band], bc_type="natural")

    def spline(self, band):
        if band not in self.splines:
            raise AnalysisError(f"band {band} was not measured")
        return self.splines[band]

    def frequency(self, band, vctrl):
        return float(self.spline(band)(vctrl))

    def slope(self, band, vctrl):
        return float(self.spline(band)(vctrl, 1))

    def control_for(self, band, target):
        """The control voltage at which the band runs at target."""
        low, high = self.points[0], self.points[-1]
        error = lambda vctrl: self.frequency(band, vctrl) - target  # noqa: E731
        if error(low) * error(high) > 0:
            raise AnalysisError(f"band {band} does not reach {target / 1e6:.1f} MHz inside "
                                f"{low} to {high} V")
        return brentq(error, low, high, xtol=1e-6)


# -----------------------------------------------------------------------------
# Band search of the logic
# -----------------------------------------------------------------------------
def expected_count(frequency, ratio, window, f_ref=F_REF):
    return window * frequency / (ratio * f_ref)


def band_search(frequencies, ratio, f_ref=F_REF):
    """The band that the logic's search keeps, from each band's frequency at
    the preset level. Returns (band, count error in counts at W = 128)."""
    if len(frequencies) != BANDS:
        raise AnalysisError(f"{len(frequencies)} band frequencies, not {BANDS}")
    for band, value in enumerate(frequencies):
        _positive(f"band {band} frequency", value)
    band, count_error, _ = search_path(lambda band: frequencies[band], ratio, f_ref)
    return band, count_error


def search_path(frequency, ratio, f_ref=F_REF):
    """The same search with frequency(band) asked only for the bands that it
    counts. Returns (band, count error at W = 128, bands in the order counted)."""
    visited = []

    def count(band, window):
        if band not in visited:
            visited.append(band)
        return expected_count(_positive(f"band {band} frequency", frequency(band)), ratio, window, f_ref)

    band, step = SEARCH_MID, SEARCH_MID // 2
    for window in (64, 64, 64):
        fast = count(band, window) > window
        band += step if fast else -step
        step //= 2
    fast = count(band, 128) > 128
    best = band
    other = band + 1 if fast else band - 1
    if 0 <= other < BANDS:
        near = abs(count(band, 128) - 128)
        if abs(count(other, 128) - 128) < near:
            best = other
    return best, count(best, 128) - 128, visited


# -----------------------------------------------------------------------------
# Pump table
# -----------------------------------------------------------------------------
LITERAL = r"(?:\d*'\s*[sS]?([dDhHbB])\s*([0-9a-fA-F_]+)|\b(\d+)\b)"


def _literal(match):
    base, digits, plain = match
    if base:
        return int(digits.replace("_", ""), {"d": 10, "h": 16, "b": 2}[base.lower()])
    return int(plain)


def pump_table(path):
    """band -> pump code from the generated table, either as case items
    (4'd3: 5'd7) or as a 16-entry array literal."""
    text = Path(path).read_text()
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    declared = re.search(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*(?:=|;)?[^\[]*'\{", text)
    items = re.findall(rf"{LITERAL}\s*:\s*(?:\w+\s*=\s*)?{LITERAL}", re.sub(r"\[[^\]]*\]", " ", text))
    codes = {}
    for item in items:
        band = _literal(item[:3])
        code = _literal(item[3:])
        codes[band] = code
    if not codes:
        body = re.search(r"'\{([^}]*)\}", text)
        if not body:
            raise AnalysisError(f"{path}: no table found")
        values = [_literal(match.groups()) for match in re.finditer(LITERAL, body[1])]
        descending = declared is not None and int(declared[1]) > int(declared[2])
        codes = dict(enumerate(reversed(values) if descending else values))
    if sorted(codes) != list(range(BANDS)):
        raise AnalysisError(f"{path}: bands {sorted(codes)} are not 0 to 15")
    for band, code in codes.items():
        if not 0 <= code < CODES:
            raise AnalysisError(f"{path}: band {band} has code {code}, outside 0 to 31")
    return [codes[band] for band in range(BANDS)]


# -----------------------------------------------------------------------------
# Open-loop gain
# -----------------------------------------------------------------------------
def loop_matrices(r_filter, c1, c2, kvco, poles, ratio):
    """State space from pump current (A) to divided phase (rad). States are
    v(C1), vctrl, one state per bias pole and the VCO phase."""
    r_filter = _positive("R", r_filter)
    c1, c2 = _positive("C1", c1), _positive("C2", c2)
    kvco = _positive("Kvco", kvco)
    ratio = _positive("N", ratio)
    poles = [2 * math.pi * _positive("bias pole", pole) for pole in poles]
    size = 3 + len(poles)
    a = np.zeros((size, size))
    a[0, 0], a[0, 1] = -1 / (r_filter * c1), 1 / (r_filter * c1)
    a[1, 0], a[1, 1] = 1 / (r_filter * c2), -1 / (r_filter * c2)
    source = 1
    for index, pole in enumerate(poles):
        state = 2 + index
        a[state, state], a[state, source] = -pole, pole
        source = state
    a[-1, source] = 2 * math.pi * kvco
    b = np.zeros(size)
    b[1] = 1 / c2
    c = np.zeros(size)
    c[-1] = 1 / ratio
    return a, b, c


def continuous_gain(frequency, icp, a, b, c):
    s = 2j * math.pi * frequency
    return icp / (2 * math.pi) * c @ np.linalg.solve(s * np.eye(len(b)) - a, b)


def sampled_gain(frequency, icp, a, b, c, f_ref=F_REF):
    """Impulse-invariant loop gain: each reference cycle the detector delivers
    the charge Icp T theta / (2 pi) as one impulse."""
    period = 1 / f_ref
    step = expm(a * period)
    z = np.exp(2j * math.pi * frequency * period)
    return icp * period / (2 * math.pi) * c @ np.linalg.solve(np.eye(len(b)) - step / z, b)


def crossing(gain, f_low, f_high):
    """Unity-gain frequency and phase margin of an open-loop gain function."""
    grid = np.geomspace(f_low, f_high, 600)
    values = np.array([gain(frequency) for frequency in grid])
    magnitude = np.abs(values)
    if not np.all(np.isfinite(magnitude)):
        raise AnalysisError("the loop gain is not finite")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise AnalysisError("the loop gain does not cross unity inside the searched band")
    index = below[0]
    fc = brentq(lambda frequency: abs(gain(frequency)) - 1, grid[index - 1], grid[index], xtol=1e-3)
    phase = np.unwrap(np.angle(np.append(values[:index], gain(fc))))
    # the double integrator puts the low-frequency phase at -180 degrees
    phase -= 2 * math.pi * round((phase[0] + math.pi) / (2 * math.pi))
    return fc, 180 + math.degrees(phase[-1])


def continuous_margin(icp, r_filter, c1, c2, kvco, poles, ratio):
    a, b, c = loop_matrices(r_filter, c1, c2, kvco, poles, ratio)
    icp = _positive("Icp", icp)
    return crossing(lambda frequency: continuous_gain(frequency, icp, a, b, c), 1e3, 1e9)


def sampled_margin(icp, r_filter, c1, c2, kvco, poles, ratio, f_ref=F_REF):
    a, b, c = loop_matrices(r_filter, c1, c2, kvco, poles, ratio)
    icp, f_ref = _positive("Icp", icp), _positive("f_ref", f_ref)
    return crossing(lambda frequency: sampled_gain(frequency, icp, a, b, c, f_ref), 1e3, 0.499 * f_ref)


def worst_over(results):
    """Least and greatest unity-gain frequency and least margin over ratios."""
    if not results:
        raise AnalysisError("no ratios to compare")
    fcs = [fc for fc, _ in results.values()]
    margins = [margin for _, margin in results.values()]
    for value in fcs + margins:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise AnalysisError(f"{value!r} is not a number")
    return min(fcs), max(fcs), min(margins)


# -----------------------------------------------------------------------------
# Frequency from edges and the bias poles
# -----------------------------------------------------------------------------
def window_frequency(edges, start, stop):
    inside = [edge for edge in edges if start <= edge <= stop]
    if len(inside) < 2:
        raise AnalysisError(f"fewer than two edges between {start:.4e} and {stop:.4e} s")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def pole_response(times, poles):
    """Unit step response of one or two real poles (rad/s), from t = 0."""
    times = np.asarray(times)
    if len(poles) == 1:
        return 1 - np.exp(-poles[0] * times)
    first, second = poles
    if abs(second - first) < 1e-6 * first:
        second = first * (1 + 1e-6)
    return 1 - (second * np.exp(-first * times) - first * np.exp(-second * times)) / (second - first)


def fit_bias_poles(edges, step_time, stop):
    """Poles (Hz) from vctrl to frequency, fitted to the period-by-period
    frequency after a small control step at step_time. The final frequency is
    fitted too, because a slow bias has not settled by the end of the watch."""
    edges = [edge for edge in edges if edge <= stop]
    before = [edge for edge in edges if edge < step_time]
    after = [edge for edge in edges if edge >= step_time]
    if len(before) < 4 or len(after) < 12:
        raise AnalysisError("too few edges around the control step")
    f_before = window_frequency(before, before[-4], before[-1])
    widths = np.array([b - a for a, b in zip(after, after[1:])])
    freqs = 1 / widths
    change = freqs[-1] - f_before
    if abs(change) < 1e-4 * f_before:
        raise AnalysisError("the control step did not move the frequency")

    # a period averages the response over its length
    samples = (np.array(after[:-1]) - step_time)[:, None] + widths[:, None] * np.linspace(0, 1, 9)[None, :]

    def residual(values, count):
        poles = np.exp(values[:count])
        shape = pole_response(samples.ravel(), poles).reshape(samples.shape).mean(axis=1)
        return (f_before + values[count] * change * shape - freqs) / abs(change)

    guess = math.log(2 * math.pi * 20e6)
    one = least_squares(residual, [guess, 1.0], args=(1,))
    two = least_squares(residual, [guess - 0.5, guess + 1.0, 1.0], args=(2,))
    if not (one.success or two.success):
        raise AnalysisError("the bias step response does not fit one or two poles")
    poles = sorted(float(pole) for pole in np.exp(two.x[:2]) / (2 * math.pi))
    if two.cost < 0.5 * one.cost and poles[1] < 20 * poles[0]:
        return poles
    return [float(np.exp(one.x[0]) / (2 * math.pi))]


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------
def write_params(path, values, corner):
    lines = [f"# argyle-loop model parameters, corner {corner}, measured on the schematic"]
    width = max(len(name) for name in values)
    for name, value in values.items():
        items = value if isinstance(value, (list, tuple)) else [value]
        words = [item if isinstance(item, str) else f"{item:.6g}" for item in items]
        lines.append(f"{name:<{width}}  {' '.join(words)}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) < 2:
            raise AnalysisError(f"{path}:{number}: no value for {words[0]}")
        values[words[0]] = words[1:]
    return values
