# -----------------------------------------------------------------------------
# test_phase_error.py   phase error measurement and lock verdict
# -----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import phase_error as pe  # noqa: E402

PERIOD = 20e-9
CASES = Path(__file__).resolve().parent / "cases"


def square(period, delay, cycles, step=10e-12, rise=100e-12, vdd=1.8):
    """Trapezoid clock sampled every step, first rising edge centred at delay."""
    times, values = [], []
    count = int(cycles * period / step)
    for index in range(count):
        time = index * step
        phase = (time - delay + rise / 2) % period
        if phase < rise:
            value = vdd * phase / rise
        elif phase < period / 2:
            value = vdd
        elif phase < period / 2 + rise:
            value = vdd * (1 - (phase - period / 2) / rise)
        else:
            value = 0.0
        times.append(time)
        values.append(value if time >= delay - rise / 2 else 0.0)
    return times, values


# edges of a known waveform
def test_rising_edge_times_are_exact():
    times, values = square(PERIOD, 1.234e-9, 5)
    edges = pe.rising_edges(times, values, 0.9)
    assert len(edges) == 5
    for index, edge in enumerate(edges):
        assert edge == pytest.approx(1.234e-9 + index * PERIOD, abs=0.5e-12)


def test_falling_edges_are_not_taken():
    times, values = square(PERIOD, 1e-9, 3)
    inverted = [1.8 - value for value in values]
    edges = pe.rising_edges(times, inverted, 0.9)
    assert edges[0] == pytest.approx(1e-9 + PERIOD / 2, abs=0.5e-12)


def test_ringing_counts_once():
    times = [0, 1, 2, 3, 4, 5, 6]
    values = [0, 0.95, 0.85, 0.95, 1.8, 0.0, 1.8]
    assert pe.rising_edges(times, values, 0.9) == pytest.approx([0.9 / 0.95, 5.5])


# error sign and size
@pytest.mark.parametrize("delay", [37e-12, -53e-12])
def test_error_sign_and_size(delay):
    reference = [index * PERIOD for index in range(1, 21)]
    feedback = [edge + delay for edge in reference]
    cycles = pe.cycle_errors(reference, feedback, PERIOD)
    assert len(cycles) == 19
    for _, error in cycles:
        assert error == pytest.approx(delay, abs=1e-15)


def test_waveform_error_end_to_end():
    ref_t, ref_v = square(PERIOD, 2e-9, 20)
    fb_t, fb_v = square(PERIOD, 2e-9 + 40e-12, 20)
    cycles = pe.cycle_errors(pe.rising_edges(ref_t, ref_v, 0.9), pe.rising_edges(fb_t, fb_v, 0.9), PERIOD)
    verdict = pe.lock_verdict(cycles)
    assert verdict["locked"] == 1
    assert verdict["final_error"] == pytest.approx(40e-12, abs=0.5e-12)


# worst of unequal values, both orders
@pytest.mark.parametrize("errors, expected", [([50e-12, -80e-12], -80e-12), ([-80e-12, 50e-12], -80e-12),
                                              ([90e-12, -20e-12], 90e-12), ([-20e-12, 90e-12], 90e-12)])
def test_worst_in_both_orders(errors, expected):
    assert pe.worst(errors) == expected


# lock verdict
def test_lock_edge_of_window():
    reference = [index * PERIOD for index in range(1, 30)]
    inside = pe.cycle_errors(reference, [edge + 99e-12 for edge in reference], PERIOD)
    outside = pe.cycle_errors(reference, [edge + 101e-12 for edge in reference], PERIOD)
    assert pe.lock_verdict(inside)["locked"] == 1
    assert pe.lock_verdict(outside)["locked"] == 0


def test_one_late_cycle_breaks_lock():
    reference = [index * PERIOD for index in range(1, 30)]
    feedback = [edge + 10e-12 for edge in reference]
    feedback[20] += 150e-12
    assert pe.lock_verdict(pe.cycle_errors(reference, feedback, PERIOD))["locked"] == 0


def test_slip_is_found():
    reference = [index * PERIOD for index in range(1, 30)]
    feedback = [edge for edge in reference if edge != reference[22]]
    cycles = pe.cycle_errors(reference, feedback, PERIOD)
    verdict = pe.lock_verdict(cycles)
    assert verdict["slips"] == 1 and verdict["locked"] == 0


def test_double_edge_is_a_slip():
    reference = [index * PERIOD for index in range(1, 30)]
    feedback = sorted(reference + [reference[25] + PERIOD / 4])
    assert pe.lock_verdict(pe.cycle_errors(reference, feedback, PERIOD))["last_slips"] == 1


def test_recorded_waveform_case():
    rows = [line.split() for line in (CASES / "lock_tail.txt").read_text().splitlines() if line and line[0] != "#"]
    times = [float(row[0]) for row in rows]
    reference = pe.rising_edges(times, [float(row[1]) for row in rows], 0.9)
    feedback = pe.rising_edges(times, [float(row[2]) for row in rows], 0.9)
    verdict = pe.lock_verdict(pe.cycle_errors(reference, feedback, PERIOD))
    assert verdict["locked"] == 1
    assert verdict["final_error"] == pytest.approx(-25e-12, abs=1e-12)


# missing and garbled input
def test_missing_feedback_fails():
    with pytest.raises(pe.MeasureError):
        pe.cycle_errors([1e-9, 21e-9], [], PERIOD)


def test_missing_reference_fails():
    with pytest.raises(pe.MeasureError):
        pe.cycle_errors([], [1e-9], PERIOD)


def test_too_few_cycles_fails():
    reference = [index * PERIOD for index in range(1, 8)]
    with pytest.raises(pe.MeasureError):
        pe.lock_verdict(pe.cycle_errors(reference, reference, PERIOD))


@pytest.mark.parametrize("times, values", [([0, 1, 2], [0, 1]), ([0, 2, 1], [0, 1, 0]), ([0, 1, 2], [0, math.nan, 1]), ([0], [0])])
def test_garbled_samples_fail(times, values):
    with pytest.raises(pe.MeasureError):
        pe.rising_edges(times, values, 0.5)


def test_unordered_edges_fail():
    with pytest.raises(pe.MeasureError):
        pe.cycle_errors([2e-9, 1e-9], [1e-9, 2e-9], PERIOD)
