# -----------------------------------------------------------------------------
# test_pump_table.py   pump table choice from model bench logs
# -----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import pump_table as pt  # noqa: E402

UNIT = 2.5e-6


def log_text(rows, unit=UNIT):
    """A model bench log: rows of (ratio, band, code, f_c in MHz)."""
    lines = []
    for code in range(32):
        lines += [f"icp_up_{code} = {unit * (code + 1):.6g}", f"icp_dn_{code} = {unit * (code + 1):.6g}"]
    for ratio, band, code, fc in rows:
        lines += [f"band_N{ratio} = {band}", f"icp_code_N{ratio} = {code}", f"fc_N{ratio}_mhz = {fc}"]
    return "\n".join(lines) + "\n"


def flat(band, code, fc):
    return [(ratio, band, code, fc) for ratio in range(8, 17)]


# f_c follows the current: 3.0 MHz at code 7 is 2.25 MHz at code 5, inside
# 1.44 to 2.5 MHz, and 2.625 MHz at code 6, outside
def test_highest_code_inside_margin():
    codes, kept = pt.choose([pt.read_log(log_text(flat(3, 7, 3.0)))])
    assert kept == [3]
    assert codes == [5] * 16
    assert 3.0 * 6 / 8 <= pt.FC_HIGH / pt.MARGIN / 1e6 < 3.0 * 7 / 8


# the worst corner decides: a low corner alone, a high corner alone, and
# both, which no code holds inside the margin, so the centre decides
def test_worst_corner_sets_code():
    low = pt.read_log(log_text(flat(0, 7, 1.5)))
    high = pt.read_log(log_text(flat(0, 7, 3.2)))
    alone_low, _ = pt.choose([low])
    alone_high, _ = pt.choose([high])
    both, _ = pt.choose([low, high])
    assert alone_low[0] > 7 > alone_high[0]
    per_amp_low, per_amp_high = 1.5e6 / (8 * UNIT), 3.2e6 / (8 * UNIT)
    expected = min(range(32), key=lambda code: max(abs(math.log(per_amp_low * UNIT * (code + 1) / pt.FC_CENTRE)),
                                                   abs(math.log(per_amp_high * UNIT * (code + 1) / pt.FC_CENTRE))))
    assert both[0] == expected
    assert pt.choose([high, low])[0] == both


# a band kept nowhere takes the nearest kept band's code, the lower band on
# a tie, and no band takes more than the band below it
def test_unkept_band_takes_neighbour():
    rows = [(8, 6, 7, 3.0)] + [(ratio, 2, 7, 1.5) for ratio in range(9, 17)]
    codes, kept = pt.choose([pt.read_log(log_text(rows))])
    assert kept == [2, 6]
    assert codes[0] == codes[1] == codes[3] == codes[4] == codes[2] == 12
    assert codes[5] == codes[7] == codes[15] == codes[6] == 5


def test_faster_band_never_takes_more():
    rows = [(ratio, 2, 7, 3.0) for ratio in range(8, 16)] + [(16, 6, 7, 1.5)]
    codes, _ = pt.choose([pt.read_log(log_text(rows))])
    assert codes[2] == 5 and codes[6] == 5
    assert all(later <= earlier for earlier, later in zip(codes, codes[1:]))


def test_missing_or_garbled_log_fails():
    with pytest.raises(ValueError):
        pt.read_log(log_text(flat(3, 7, 3.0)).replace("fc_N12_mhz", "fc_N12_khz"))
    with pytest.raises(ValueError):
        pt.read_log(log_text(flat(3, 7, 3.0)).replace("band_N9 = 3", "band_N9 = 19"))
    with pytest.raises(ValueError):
        pt.read_log(log_text(flat(3, 7, 3.0), unit=-UNIT))


def test_render_names_every_band(tmp_path):
    codes, kept = pt.choose([pt.read_log(log_text(flat(3, 7, 3.0)))])
    text = pt.render(codes, kept, ["tt"])
    assert text.count("pump_code = 5'd5;") == 16
    assert "kept at no corner" in text and "4'd3    : pump_code = 5'd5;\n" in text
