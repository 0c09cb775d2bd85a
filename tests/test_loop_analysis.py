# -----------------------------------------------------------------------------
# test_loop_analysis.py   sampled-loop margin, band search and pump table
# -----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import loop_analysis as la  # noqa: E402

ICP   = 20e-6
KVCO  = 700e6
RATIO = 16
R     = 18e3
C1    = 28e-12
TINY  = 1e-18


def hand_loop(icp=ICP, kvco=KVCO, ratio=RATIO, r=R, c1=C1):
    """|G| = 1 and the margin of G = Icp Kvco (R + 1/(s C1)) / (N s)."""
    k = icp * kvco / ratio
    omega = math.sqrt((k * k * r * r + math.sqrt(k ** 4 * r ** 4 + 4 * k * k / c1 ** 2)) / 2)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * r * c1))


# second-order loop against the hand result
@pytest.mark.parametrize("icp, r", [(ICP, R), (2 * ICP, R), (ICP, R / 2), (7.5e-6, 21.6e3)])
def test_continuous_loop_matches_hand(icp, r):
    fc, margin = la.continuous_margin(icp, r, C1, TINY, KVCO, [], RATIO)
    expect_fc, expect_margin = hand_loop(icp=icp, r=r)
    assert fc == pytest.approx(expect_fc, rel=2e-3)
    assert margin == pytest.approx(expect_margin, abs=0.2)


def test_doubled_current_moves_the_crossing():
    low, _ = la.continuous_margin(ICP, R, C1, TINY, KVCO, [], RATIO)
    high, _ = la.continuous_margin(2 * ICP, R, C1, TINY, KVCO, [], RATIO)
    assert 1.6 < high / low < 2.2


def test_second_capacitor_and_pole_cost_margin():
    _, plain = la.continuous_margin(ICP, R, C1, TINY, KVCO, [], RATIO)
    _, with_c2 = la.continuous_margin(ICP, R, C1, C1 / 40, KVCO, [], RATIO)
    _, with_pole = la.continuous_margin(ICP, R, C1, C1 / 40, KVCO, [20e6], RATIO)
    assert plain > with_c2 > with_pole > 0


def test_sampling_lag_is_half_a_period():
    fc, margin = la.continuous_margin(ICP, R, C1, TINY, KVCO, [], RATIO)
    sampled_fc, sampled_margin = la.sampled_margin(ICP, R, C1, TINY, KVCO, [], RATIO)
    assert sampled_fc == pytest.approx(fc, rel=0.05)
    assert margin - sampled_margin == pytest.approx(180 * fc / la.F_REF, abs=0.5)


def test_sampled_loop_with_filter_pole_lags_less():
    _, margin = la.continuous_margin(ICP, R, C1, C1 / 40, KVCO, [], RATIO)
    _, sampled_margin = la.sampled_margin(ICP, R, C1, C1 / 40, KVCO, [], RATIO)
    assert 0 < margin - sampled_margin < 4


# worst over ratios, unequal values in both orders
@pytest.mark.parametrize("results", [{8: (1.5e6, 60.0), 16: (2.5e6, 56.0)}, {8: (2.5e6, 56.0), 16: (1.5e6, 60.0)}])
def test_worst_in_both_orders(results):
    assert la.worst_over(results) == (1.5e6, 2.5e6, 56.0)


def test_worst_of_a_negative_margin():
    assert la.worst_over({8: (2e6, 10.0), 9: (2e6, -5.0)})[2] == -5.0


# band search
def geometric_table(top=1300e6, factor=0.9):
    return [top * factor ** band for band in range(la.BANDS)]


@pytest.mark.parametrize("ratio", la.RATIOS)
def test_search_keeps_the_nearest_band(ratio):
    table = geometric_table()
    target = ratio * la.F_REF
    band, _ = la.band_search(table, ratio)
    assert band == min(range(la.BANDS), key=lambda candidate: abs(table[candidate] - target))


def test_search_at_800_mhz():
    assert la.band_search(geometric_table(), 16)[0] == 5


def test_search_keeps_the_fourth_band_when_it_is_nearer():
    table = [1000e6 - 40e6 * band for band in range(la.BANDS)]
    table[5] = 802e6
    table[6] = 700e6
    assert la.band_search(table, 16)[0] == 5


@pytest.mark.parametrize("ratio", la.RATIOS)
def test_search_path_counts_five_bands_at_most(ratio):
    table = geometric_table()
    band, error, visited = la.search_path(lambda candidate: table[candidate], ratio)
    assert (band, error) == la.band_search(table, ratio)
    assert visited[0] == la.SEARCH_MID and band in visited and len(visited) <= 5


def test_search_path_without_a_band_fails():
    table = dict(enumerate(geometric_table()))
    del table[4]
    with pytest.raises(KeyError):
        la.search_path(lambda candidate: table[candidate], 16)


def test_band_table_of_one_band():
    points = [0.45, 0.65, 0.85, 1.05, 1.25]
    table = la.BandTable(points, {3: [(500e6 + 400e6 * vctrl) for vctrl in points]})
    assert table.control_for(3, 800e6) == pytest.approx(0.75, abs=1e-5)
    with pytest.raises(la.AnalysisError):
        table.frequency(4, 0.85)
    with pytest.raises(la.AnalysisError):
        la.BandTable(points, {16: [1e9] * 5})


def test_band_table_spline_and_control():
    points = [0.45, 0.65, 0.85, 1.05, 1.25]
    rows = [[(500e6 + 400e6 * vctrl) * 0.9 ** band for vctrl in points] for band in range(la.BANDS)]
    table = la.BandTable(points, rows)
    assert table.slope(2, 0.85) == pytest.approx(400e6 * 0.81, rel=1e-6)
    assert table.control_for(0, 800e6) == pytest.approx(0.75, abs=1e-5)


# pump table formats
def test_pump_table_case_form(tmp_path):
    path = tmp_path / "table.svh"
    lines = [f"      4'd{band}: code = 5'd{band + 3};  // band {band}" for band in range(16)]
    path.write_text("// generated\ncase (band)\n" + "\n".join(lines) + "\nendcase\n")
    assert la.pump_table(path) == [band + 3 for band in range(16)]


def test_pump_table_array_orders(tmp_path):
    values = ", ".join(f"5'd{band}" for band in range(16))
    rising, falling = tmp_path / "rising.svh", tmp_path / "falling.svh"
    rising.write_text(f"localparam logic [4:0] PUMP_TABLE [0:15] = '{{{values}}};\n")
    falling.write_text(f"localparam logic [4:0] PUMP_TABLE [15:0] = '{{{values}}};\n")
    assert la.pump_table(rising) == list(range(16))
    assert la.pump_table(falling) == list(reversed(range(16)))


# missing and garbled input
@pytest.mark.parametrize("r, c1, kvco", [(-R, C1, KVCO), (R, 0.0, KVCO), (R, C1, math.nan), (R, C1, None)])
def test_garbled_loop_values_fail(r, c1, kvco):
    with pytest.raises(la.AnalysisError):
        la.sampled_margin(ICP, r, c1, C1 / 40, kvco, [10e6], RATIO)


def test_garbled_pole_fails():
    with pytest.raises(la.AnalysisError):
        la.sampled_margin(ICP, R, C1, C1 / 40, KVCO, [math.inf], RATIO)


def test_short_band_table_fails():
    with pytest.raises(la.AnalysisError):
        la.band_search(geometric_table()[:15], 16)


def test_missing_band_frequency_fails():
    table = geometric_table()
    table[3] = math.nan
    with pytest.raises(la.AnalysisError):
        la.band_search(table, 16)


def test_pump_table_missing_band_fails(tmp_path):
    path = tmp_path / "table.svh"
    path.write_text("\n".join(f"4'd{band}: code = 5'd7;" for band in range(15)))
    with pytest.raises(la.AnalysisError):
        la.pump_table(path)


def test_no_ratios_fails():
    with pytest.raises(la.AnalysisError):
        la.worst_over({})


def test_unreachable_control_fails():
    points = [0.45, 0.85, 1.25]
    table = la.BandTable(points, [[100e6, 110e6, 120e6]] * la.BANDS)
    with pytest.raises(la.AnalysisError):
        table.control_for(0, 800e6)


# bias poles from a control step
def stepped_edges(poles_hz, step_time=100e-9, stop=180e-9, f0=800e6, change=20e6):
    omegas = [2 * math.pi * pole for pole in poles_hz]
    edges, phase, time, dt = [], 0.0, 0.0, 1e-12
    while time < stop:
        since = time - step_time
        frequency = f0 + (change * float(la.pole_response([since], omegas)[0]) if since > 0 else 0.0)
        phase += frequency * dt
        time += dt
        if phase >= len(edges) + 1:
            edges.append(time)
    return edges


def test_one_bias_pole_is_found():
    poles = la.fit_bias_poles(stepped_edges([30e6]), 100e-9, 180e-9)
    assert len(poles) == 1 and poles[0] == pytest.approx(30e6, rel=0.05)


def test_flat_step_fails():
    with pytest.raises(la.AnalysisError):
        la.fit_bias_poles(stepped_edges([30e6]), 100e-9, 104e-9)
