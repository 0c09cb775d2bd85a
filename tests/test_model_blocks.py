# -----------------------------------------------------------------------------
# test_model_blocks.py   model ring spline and duty detector sign
# -----------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import argyle_bench as bench  # noqa: E402
import loop_analysis as la  # noqa: E402

MODEL  = ROOT / "build" / "model" / "argyle_model"
TYPED  = Path(__file__).resolve().parent / "cases" / "model_typed_small.txt"
VDD    = 1.8
PERIOD = 1.25e-9


def run_model(arguments, params=TYPED):
    assert MODEL.exists(), f"{MODEL} is not built; run make -C model"
    done = subprocess.run([str(MODEL), f"+params={params}"] + arguments, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def typed_table():
    values = la.read_params(TYPED)
    points = [float(word) for word in values["vctrl_points"]]
    rows = [[float(word) for word in values[f"band_f_{band}"]] for band in range(la.BANDS)]
    return la.BandTable(points, rows)


# -----------------------------------------------------------------------------
# Ring interpolation
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("band", [0, 5, 11, 15])
def test_ring_follows_the_loop_analysis_spline(band):
    # The slope is a difference of 1 mV either side, so the top point stays
    # 10 mV inside the window, above which the ring runs to the pump's reach.
    table = typed_table()
    voltages = [0.45, 0.52, 0.60, 0.71, 0.85, 0.93, 1.00, 1.17, 1.24]
    text = run_model(["+scenario=tuning", f"+band={band}", "+vctrl=" + ",".join(f"{v:.3f}" for v in voltages)])
    rows = re.findall(r"(?m)^tuning (\d+) (\S+) (\S+) (\S+)$", text)
    assert len(rows) == len(voltages), text
    for (_, v, frequency, slope), expected in zip(rows, voltages):
        assert float(v) == pytest.approx(expected)
        assert float(frequency) == pytest.approx(table.frequency(band, expected), rel=1e-6)
        assert float(slope) == pytest.approx(table.slope(band, expected), rel=1e-4)


def test_spline_differs_from_straight_segments():
    """The typed table bends enough that the test above would catch a ring
    interpolating linearly between the points."""
    table = typed_table()
    band, v = 5, 0.71
    linear = float(np.interp(v, table.points, table.rows[band]))
    assert abs(table.frequency(band, v) - linear) / linear > 2e-3


@pytest.mark.parametrize("band", [0, 15])
def test_ring_stops_at_the_pump_reach(band):
    """Above the window the ring runs straight to its point at the pump's
    reach and stays there."""
    values = la.read_params(TYPED)
    reach = float(values["vctrl_reach"][0])
    top = float(values[f"band_f_{band}"][-1])
    at_reach = float(values[f"band_reach_{band}"][0])
    voltages = [1.25 + (reach - 1.25) / 2, reach, 1.7]
    text = run_model(["+scenario=tuning", f"+band={band}", "+vctrl=" + ",".join(f"{v:.3f}" for v in voltages)])
    rows = re.findall(r"(?m)^tuning (\d+) (\S+) (\S+) (\S+)$", text)
    assert len(rows) == len(voltages), text
    found = [float(frequency) for _, _, frequency, _ in rows]
    assert found[0] == pytest.approx((top + at_reach) / 2, rel=1e-6)
    assert found[1] == pytest.approx(at_reach, rel=1e-6)
    assert found[2] == pytest.approx(at_reach, rel=1e-6)


# -----------------------------------------------------------------------------
# Duty detector sign
# -----------------------------------------------------------------------------
def clock(duty, cycles=8, samples=2000):
    """A square clock of the given duty (%), sampled finely, from t = 0."""
    times = np.linspace(0, cycles * PERIOD, cycles * samples + 1)
    phase = (times / PERIOD) % 1
    return times, np.where(phase < duty / 100, VDD, 0.0)


def bench_offset(real, true_copy):
    """dcd_offset as the bench measures it: the duty that the detector's
    integrators sense, from a true copy and its complement, minus the real
    duty at the clock output."""
    times, high = clock(true_copy)
    low = VDD - high
    sensed = bench.sensed_duty(times, high, low, 0.0, 8 * PERIOD, VDD)
    return sensed - real


def model_decision(tmp_path, offset, real):
    text = TYPED.read_text()
    text = re.sub(r"(?m)^dcd_offset\s+\S+", f"dcd_offset {offset:.6g}", text)
    params = tmp_path / "params.txt"
    params.write_text(text)
    out = run_model(["+scenario=duty", "+trim=16", f"+duty_error={real - 50.0:.6g}"], params)
    duty = float(re.search(r"(?m)^duty_pct = (\S+)", out)[1])
    assert duty == pytest.approx(real, abs=1e-6)
    return int(re.search(r"(?m)^dcd_out = (\d)", out)[1])


@pytest.mark.parametrize("path_duty, real, expected", [
    (50.6, 49.7, 1),    # path reads high: 49.7 % is sensed as 50.3 %
    (50.6, 49.3, 0),
    (49.4, 50.3, 0),    # path reads low: 50.3 % is sensed as 49.7 %
    (49.4, 50.7, 1),
])
def test_duty_detector_flips_where_the_circuit_does(tmp_path, path_duty, real, expected):
    """The circuit's comparator is high when the sensed duty is above 50 %.
    With the path's offset measured on a known input, the model must decide
    as the circuit does on each side of 50 - offset, for both signs."""
    offset = bench_offset(50.0, path_duty)
    assert offset == pytest.approx(path_duty - 50.0, abs=0.01)
    circuit = int(real + offset > 50.0)
    assert circuit == expected
    assert model_decision(tmp_path, offset, real) == circuit
