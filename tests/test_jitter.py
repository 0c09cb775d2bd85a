# -----------------------------------------------------------------------------
# test_jitter.py   known answers of the jitter budget's pieces
# -----------------------------------------------------------------------------
import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import jitter  # noqa: E402


# flat phase floor
def test_flat_floor_integrates_to_closed_form():
    floor = 1e-12
    grid = np.geomspace(jitter.BAND_LOW, jitter.BAND_HIGH, 300)
    expect = math.sqrt(floor * (jitter.BAND_HIGH - jitter.BAND_LOW)) / (2 * math.pi * jitter.F_OUT)
    assert jitter.integrate_jitter(grid, floor * np.ones_like(grid)) == pytest.approx(expect, rel=1e-9)


def test_short_density_is_refused():
    grid = np.geomspace(1e5, jitter.BAND_HIGH, 50)
    with pytest.raises(jitter.JitterError):
        jitter.integrate_jitter(grid, np.ones_like(grid))


def test_negative_or_nan_density_is_refused():
    grid = np.geomspace(jitter.BAND_LOW, jitter.BAND_HIGH, 50)
    bad = np.ones_like(grid)
    bad[7] = math.nan
    with pytest.raises(jitter.JitterError):
        jitter.integrate_jitter(grid, bad)
    with pytest.raises(jitter.JitterError):
        jitter.integrate_jitter(grid, -np.ones_like(grid))


# impulse sensitivity
def test_sine_isf_gives_its_rms_and_mean():
    phases = 2 * math.pi * (np.arange(24) + 0.3 * np.sin(np.arange(24))) / 24
    isf = jitter.fit_isf(phases, 0.2 + 0.8 * np.sin(phases - 0.4))
    mean, rms = jitter.isf_moments(isf)
    assert mean == pytest.approx(0.2, abs=1e-9)
    assert rms == pytest.approx(math.sqrt(0.2 ** 2 + 0.8 ** 2 / 2), rel=1e-9)


def test_kicks_with_a_gap_are_refused():
    phases = np.linspace(0, math.pi, 24)
    with pytest.raises(jitter.JitterError):
        jitter.fit_isf(phases, np.sin(phases))


def test_garbled_kicks_are_refused():
    phases = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    values = np.sin(phases)
    values[3] = math.nan
    with pytest.raises(jitter.JitterError):
        jitter.fit_isf(phases, values)


def test_white_noise_with_constant_isf():
    """phi' = g i with white i of density S gives S_phi = N g^2 S / w^2."""
    isf = jitter.fit_isf(np.linspace(0, 2 * math.pi, 24, endpoint=False), 3e13 * np.ones(24))
    points = np.linspace(0, 2 * math.pi, 8, endpoint=False)
    density = jitter.ring_phase_noise([1e6], isf, points, [4e-24] * 8, [])
    assert density[0] == pytest.approx(9 * 9e26 * 4e-24 / (2 * math.pi * 1e6) ** 2, rel=1e-9)


def test_flicker_of_a_device_weights_the_isf_mean():
    """An antisymmetric ISF cancels a steady device's flicker."""
    phases = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    isf = jitter.fit_isf(phases, np.sin(phases))
    points = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    steady = [np.ones(3) * 1e-20 for _ in points]
    density = jitter.ring_phase_noise([1e4, 1e5, 1e6], isf, points, [0.0] * 16, [steady])
    assert np.all(density < 1e-30)


# ngspice files
def write_raw(path, names, rows):
    head = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body)


def test_raw_file_reads_back(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, ["frequency", "onoise_spectrum", "onoise.m.xa.1overf"], [[1e4, 2e-9, 1e-9], [1e5, 1e-9, 3e-10]])
    vectors = jitter.read_raw(path)
    frequency, total = jitter.spectrum(vectors, path)
    assert list(frequency) == [1e4, 1e5]
    assert total[0] == pytest.approx(4e-18)
    assert list(jitter.flicker_parts(vectors)) == ["m.xa"]


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, ["frequency", "onoise_spectrum"], [[1e4, 2e-9], [1e5, 1e-9]])
    path.write_bytes(path.read_bytes()[:-5])
    with pytest.raises(jitter.JitterError):
        jitter.read_raw(path)


def test_raw_file_without_spectrum_fails(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, ["frequency", "inoise_spectrum"], [[1e4, 2e-9], [1e5, 1e-9]])
    with pytest.raises(jitter.JitterError):
        jitter.spectrum(jitter.read_raw(path), path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        jitter.read_columns(tmp_path / "absent.txt")
    garbled = tmp_path / "wave.txt"
    garbled.write_text("time v(ph0)\n0 0\n1e-12 x\n2e-12 1\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_columns(garbled)


def kicked_edges(period, kicks, steps, offsets):
    """Rising edges of nine taps at the given offsets, each moved by the
    steps of the kicks before it."""
    edges = []
    for offset in offsets:
        times = offset + period * np.arange(80)
        times = times + np.array([steps[np.array(kicks) < time].sum() for time in times])
        edges.append(times)
    return edges


@pytest.mark.parametrize("half", [False, True])
def test_kick_shifts_recover_known_steps(half):
    """With half set, one tap sits half a period from the first kick, where a
    count rounded from the kick would flip with the steps."""
    period = 1.246e-9 if half else 1.25e-9
    spacing = 2.05 * 1.25e-9 if half else 3.04 * period
    kicks = [6.3e-9 + index * spacing for index in range(20)]
    steps = np.full(20, 0.02 * period) if half else 1e-13 * np.sin(np.arange(20))
    offsets = [tap * period / 9 for tap in range(9)]
    if half:
        offsets[4] = (kicks[0] - 0.49 * period) % period
    found, fitted, _, residual = jitter.kick_shifts(kicked_edges(period, kicks, steps, offsets), kicks, period)
    assert fitted == pytest.approx(period, rel=1e-9)
    assert np.allclose(found, steps, atol=1e-17)
    assert residual < 1e-16
